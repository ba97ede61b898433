* ----------------------------------------------------------------------------
* sw_top.sp : top-plate reset switches to the reference
* ----------------------------------------------------------------------------
* Off, the gate sits at vdd and the source at vref, only 80 mV past off at
* 1.08 V. Thick-oxide devices leak about a tenth of a thin-oxide switch of
* the same Ron there. vss is not used by the devices and is kept for the
* block's port list.

.subckt sw_top vref tp tn yp yn topr_n vdd vss

* ---- Main top plates, about 1.1 pF each ------------------------------------
* 10/0.5 thick oxide: about 5 kohm on at ss, -40 C, and 6 pA off at ff,
* 85 C, 1.08 V. It holds tp within 0.1 V of vref while the bottom plates
* follow a full-scale input step through the 10 kohm source (11 ns).
XMTP tp topr_n vref vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=11.36u pd=10.68u
XMTN tn topr_n vref vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=11.36u pd=10.68u

* ---- Sub-array nodes, held at vref by their drivers while tracking ---------
* Narrow thick oxide: little charge moves, and leakage here reaches tp
* through the bridge
XMYP yp topr_n vref vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMYN yn topr_n vref vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sw_top
