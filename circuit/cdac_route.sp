* ----------------------------------------------------------------------------
* cdac_route.sp : estimated routes between the array and its blocks
* ----------------------------------------------------------------------------
* The drawn array is extracted on its own, so the routes that leave it are
* estimated here and instanced beside it by sar10_core and by the array's
* benches.

.subckt cdac_route tp tn yp yn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpc bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnc bnd vss
Xp tp yp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpc bpd vss cdac_route_half
Xn tn yn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnc bnd vss cdac_route_half
.ends cdac_route

.subckt cdac_route_half top sub b8 b7 b6 b5 b4 b3 b2 b1 b0 bc bd vss

* ---- Top plate --------------------------------------------------------------
* about 300 um of shared route to the comparator and the top switch
Ctop top vss 40f

* ---- Sub node -----------------------------------------------------------------
* about 20 um of shielded route to its top switch, counted in the 3 fF budget
Csub sub vss 1f

* ---- Bottom plates: 2 fF of route each, to the TGs and drivers --------------
Cb8 b8 vss 2f
Cb7 b7 vss 2f
Cb6 b6 vss 2f
Cb5 b5 vss 2f
Cb4 b4 vss 2f
Cb3 b3 vss 2f
Cbc bc vss 2f
Cb2 b2 vss 2f
Cb1 b1 vss 2f
Cb0 b0 vss 2f
Cbd bd vss 2f
.ends cdac_route_half
