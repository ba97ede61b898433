cdac_step: main-LSB step of one cdac half against the tp-yp coupling
* ----------------------------------------------------------------------------
* cdac_step.sp : bridge error of the array from its bit steps
* ----------------------------------------------------------------------------
* Each sub bit and the main LSB are stepped in turn on the P half, and the
* top-plate steps give the weights in LSB (the main LSB is 8 LSB). An added
* coupling cx from tp to yp is swept to show its cost on the main-LSB step.

.param cx=0
.param rsrc=100

* ---- Supplies -----------------------------------------------------------------
Vref vref_s 0 {vref}
Rref vref_s vref 10

* ---- Bottom-plate drives (sources through 100 ohm, 1 ns edges) ----------------
Vb0 vb0 0 pwl(0 0 10n 0 11n {vref} 70n {vref} 71n 0)
Vb1 vb1 0 pwl(0 0 30n 0 31n {vref} 70n {vref} 71n 0)
Vb2 vb2 0 pwl(0 0 50n 0 51n {vref} 70n {vref} 71n 0)
Vb3 vb3 0 pwl(0 0 70n 0 71n {vref} 90n {vref} 91n 0)
Rb0 vb0 bp0 {rsrc}
Rb1 vb1 bp1 {rsrc}
Rb2 vb2 bp2 {rsrc}
Rb3 vb3 bp3 {rsrc}
Rb8 0 bp8 {rsrc}
Rb7 0 bp7 {rsrc}
Rb6 0 bp6 {rsrc}
Rb5 0 bp5 {rsrc}
Rb4 0 bp4 {rsrc}
Rbc 0 bpc {rsrc}
Rbd 0 bpd {rsrc}
Rn8 0 bn8 {rsrc}
Rn7 0 bn7 {rsrc}
Rn6 0 bn6 {rsrc}
Rn5 0 bn5 {rsrc}
Rn4 0 bn4 {rsrc}
Rn3 0 bn3 {rsrc}
Rn2 0 bn2 {rsrc}
Rn1 0 bn1 {rsrc}
Rn0 0 bn0 {rsrc}
Rnc 0 bnc {rsrc}
Rnd 0 bnd {rsrc}

* ---- Top plates held near vref by 1 Gohm over the 100 ns run ------------------
Rtp vref tp 1g
Rtn vref tn 1g
Ryp vref yp 1g
Ryn vref yn 1g
Cx tp yp {cx}

Xdac tp tn yp yn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpc bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnc bnd 0 cdac
Xroute tp tn yp yn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpc bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnc bnd 0 cdac_route
.include circuit/cdac_route.sp

.control
set noaskquit
let couplings = vector(5) * 1e-15
let dnls = vector(5)
let w0s = vector(5)
let w1s = vector(5)
let w2s = vector(5)
let k = 0
while k < 5
  let c = couplings[k]
  alterparam cx = $&c
  reset
  tran 0.05n 100n
  meas tran v0 find v(tp) at=9n
  meas tran v1 find v(tp) at=29n
  meas tran v2 find v(tp) at=49n
  meas tran v3 find v(tp) at=69n
  meas tran v4 find v(tp) at=89n
  meas tran v5 find v(tp) at=99n
  let lsb = (v4 - v5) / 8
  let dnls[k] = (v4 - v3) / lsb - 1
  let w0s[k] = (v1 - v0) / lsb
  let w1s[k] = (v2 - v1) / lsb
  let w2s[k] = (v3 - v2) / lsb
  let k = k + 1
end

* ---- Figures ------------------------------------------------------------------
let dnl = dnls[0]
let w0 = w0s[0]
let w1 = w1s[0]
let w2 = w2s[0]
let dnl1 = dnls[1]
let dnl2 = dnls[2]
let dnl3 = dnls[3]
let dnl4 = dnls[4]
echo "w_b0_lsb = $&w0"
echo "w_b1_lsb = $&w1"
echo "w_b2_lsb = $&w2"
echo "dnl_main_lsb = $&dnl"
echo "dnl_main_cx1ff_lsb = $&dnl1"
echo "dnl_main_cx2ff_lsb = $&dnl2"
echo "dnl_main_cx3ff_lsb = $&dnl3"
echo "dnl_main_cx4ff_lsb = $&dnl4"
.endc
.end
