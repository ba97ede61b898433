* ----------------------------------------------------------------------------
* sw_top.sp : top-plate reset switches to the reference
* ----------------------------------------------------------------------------
* Off, the gate sits at vdd and the source at vref, only 80 mV past off at
* 1.08 V. The switches are therefore narrow and 1 um long, which trades Ron
* (still small beside the 10 kohm source) for subthreshold leakage and DIBL.
* vss is not used by the devices and is kept for the block's port list.

.subckt sw_top vref tp tn yp yn topr_n vdd vss

* ---- Main top plates, about 1.1 pF each ------------------------------------
* 0.5/1.0: 27 to 37 kohm on at the slow corners, 13 pA off at ff, 85 C, 1.08 V
XMTP tp topr_n vref vdd sg13_lv_pmos w=0.5u  l=1u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMTN tn topr_n vref vdd sg13_lv_pmos w=0.5u  l=1u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ---- Sub-array nodes, held at vref by their drivers while tracking ---------
* Minimum width: little charge moves, and leakage here reaches tp through the bridge
XMYP yp topr_n vref vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMYN yn topr_n vref vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends sw_top
