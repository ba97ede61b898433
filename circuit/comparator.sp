* ----------------------------------------------------------------------------
* comparator.sp : double-tail comparator with NOR latch
* ----------------------------------------------------------------------------
.subckt comparator inp inn clkc cmp rst_n vdd vss

* ---- Clock inversion for the second stage ----------------------------------
XMCN  clkb  clkc  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ drives one small gate
XMCP  clkb  clkc  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- First stage: integrating input pair -----------------------------------
* The long narrow tail limits the current, so the pair runs near gm/Id = 14
* at 1.0 V common mode and dp, dn fall over a few ns.
XM0   tail  clkc  vss   vss  sg13_lv_nmos w=0.3u l=2.4u  ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM1   dp    inp   tail  vss  sg13_lv_nmos w=6u   l=1.5u  ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ 9 um2 for offset
XM2   dn    inn   tail  vss  sg13_lv_nmos w=6u   l=1.5u  ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XM3   dp    clkc  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ precharge, off in evaluation
XM4   dn    clkc  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---- Second stage: latch released by dp and dn -----------------------------
* At 1.0 V common mode the pair leaves saturation near dp = 0.7 V, so the
* latch must release above that. The narrow long PMOS keep their gm/I low,
* because their mismatch reaches the input multiplied by gm/I.
XM5   tail2 clkb  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ switch only
XM6   outp  outn  tail2 vdd  sg13_lv_pmos w=0.7u l=1u    ng=1 as=0.238p ad=0.238p ps=2.08u  pd=2.08u  $ strong inversion
XM7   outn  outp  tail2 vdd  sg13_lv_pmos w=0.7u l=1u    ng=1 as=0.238p ad=0.238p ps=2.08u  pd=2.08u
XM8   outp  outn  vss   vss  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ acts late, little offset
XM9   outn  outp  vss   vss  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM10  outp  dp    vss   vss  sg13_lv_nmos w=1u   l=3u    ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ weak, sets the release level
XM11  outn  dn    vss   vss  sg13_lv_nmos w=1u   l=3u    ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- NOR SR latch, cleared by rst_n ----------------------------------------
* Logic sizes, PMOS doubled for the series stacks. outp and outn drive equal
* gate areas.
* cmp = NOR(outn, cmpb)
XM12  cmp   outn  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM13  cmp   cmpb  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM14  norp  outn  vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XM15  cmp   cmpb  norp  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
* cmpb = NOT(rst_n AND (outp OR cmp))
XM16  cmpb  outp  oain  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM17  cmpb  cmp   oain  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM18  oain  rst_n vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XM19  oaip  outp  vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XM20  cmpb  cmp   oaip  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XM21  cmpb  rst_n vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
.ends comparator
