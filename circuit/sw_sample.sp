* ----------------------------------------------------------------------------
* sw_sample.sp : bottom-plate sampling transmission gates
* ----------------------------------------------------------------------------
* Each branch gets 1.5 um of NMOS and 1.75 um of PMOS a unit capacitor, so all
* branches share one time constant. The width is set by the spread of Ron over
* 0 to 1.0 V at 1.08 V, slow, -40 C, not by the mid-rail figure. There both
* devices are near threshold around 0.55 V, and 208 um for each input keeps the
* peak near 1.2 kohm against a 2 kohm spread. A p/n ratio of 1.17 gave the
* flattest curve for that total width in a sweep of single devices.
* The branch node is the drain, on the shared inner strips of each finger.

.subckt sw_sample vin b8 b7 b6 b5 b4 b3 c smp smp_n vdd vss

* ---- Gate drivers: slow turn-on, fast turn-off ------------------------------
* The gates ramp on over about 25 ns (10 to 90 %) at every corner. A fast turn-on
* dumps the charge of the input node onto the bottom plates faster than the
* top switches can hold tp, which lifted tp 0.3 V above vref within 1 ns
* after a full-scale input step. Turn-off stays fast, ahead of the drivers.
XMGNP gn smp_n vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, sets the turn-on ramp
XMGNN gn smp_n vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ fast turn-off
XMGPN gp smp   vss vss sg13_lv_nmos w=0.15u l=4u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=1.28u $ weak pull-down, sets the turn-on ramp
XMGPP gp smp   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ fast turn-off

* ---- b8, 32 units, 16 fingers ----------------------------------------------
XMN8 b8 gn vin vss sg13_lv_nmos w=48u   l=0.13u ng=16 as=10.02p ad=9.12p  ps=60.68u pd=54.08u
XMP8 b8 gp vin vdd sg13_lv_pmos w=56u   l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u

* ---- b7, 16 units, 8 fingers -----------------------------------------------
XMN7 b7 gn vin vss sg13_lv_nmos w=24u   l=0.13u ng=8  as=5.46p  ad=4.56p  ps=33.64u pd=27.04u
XMP7 b7 gp vin vdd sg13_lv_pmos w=28u   l=0.13u ng=8  as=6.37p  ad=5.32p  ps=38.64u pd=31.04u

* ---- b6, 8 units, 4 fingers ------------------------------------------------
XMN6 b6 gn vin vss sg13_lv_nmos w=12u   l=0.13u ng=4  as=3.18p  ad=2.28p  ps=20.12u pd=13.52u
XMP6 b6 gp vin vdd sg13_lv_pmos w=14u   l=0.13u ng=4  as=3.71p  ad=2.66p  ps=23.12u pd=15.52u

* ---- b5, 4 units, 2 fingers ------------------------------------------------
XMN5 b5 gn vin vss sg13_lv_nmos w=6u    l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
XMP5 b5 gp vin vdd sg13_lv_pmos w=7u    l=0.13u ng=2  as=2.38p  ad=1.33p  ps=15.36u pd=7.76u

* ---- b4, 2 units, 1 finger -------------------------------------------------
XMN4 b4 gn vin vss sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMP4 b4 gp vin vdd sg13_lv_pmos w=3.5u  l=0.13u ng=1  as=1.19p  ad=1.19p  ps=7.68u  pd=7.68u

* ---- b3 and c, 1 unit each, single finger ----------------------------------
XMN3 b3 gn vin vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMP3 b3 gp vin vdd sg13_lv_pmos w=1.75u l=0.13u ng=1  as=0.595p ad=0.595p ps=4.18u  pd=4.18u
XMNC c  gn   vin vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMPC c  gp vin vdd sg13_lv_pmos w=1.75u l=0.13u ng=1  as=0.595p ad=0.595p ps=4.18u  pd=4.18u

.ends sw_sample
