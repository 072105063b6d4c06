* Gibrot lumped coils and transformers

* Each winding is an inductor with the series resistance that gives Q = 10 at
* 80 GHz. The kit has no inductor model for ngspice, so these stand in for the
* drawn coils, which sit outside the drawn core.
.param coil_f0 = 80e9
.param coil_q = 10

* single coil
.subckt coil a b l=100p
lcoil a mid {l}
rloss mid b {2*3.14159265*coil_f0*l/coil_q}
.ends coil

* two coupled windings, dots at p1 and s1
.subckt xfmr p1 p2 s1 s2 lp=100p ls=100p k=0.7
lpri p1 pm {lp}
rpri pm p2 {2*3.14159265*coil_f0*lp/coil_q}
lsec s1 sm {ls}
rsec sm s2 {2*3.14159265*coil_f0*ls/coil_q}
kps lpri lsec {k}
.ends xfmr

* single-ended primary, centre-tapped secondary
* Each secondary half holds ls/(2(1+kh)), so the whole winding is ls.
.subckt xfmr_ct2 p1 p2 s1 sct s2 lp=100p ls=100p k=0.7 kh=0.5
lpri p1 pm {lp}
rpri pm p2 {2*3.14159265*coil_f0*lp/coil_q}
lsa s1 sam {ls/(2*(1+kh))}
rsa sam sct {2*3.14159265*coil_f0*ls/(2*(1+kh))/coil_q}
lsb sct sbm {ls/(2*(1+kh))}
rsb sbm s2 {2*3.14159265*coil_f0*ls/(2*(1+kh))/coil_q}
ksab lsa lsb {kh}
kpa lpri lsa {k*sqrt((1+kh)/2)}
kpb lpri lsb {k*sqrt((1+kh)/2)}
.ends xfmr_ct2

* centre-tapped primary and secondary
* Cross terms are k*kh, which keeps the coupling matrix positive definite.
.subckt xfmr_ct p1 pct p2 s1 sct s2 lp=100p ls=100p k=0.7 kh=0.5
lpa p1 pam {lp/(2*(1+kh))}
rpa pam pct {2*3.14159265*coil_f0*lp/(2*(1+kh))/coil_q}
lpb pct pbm {lp/(2*(1+kh))}
rpb pbm p2 {2*3.14159265*coil_f0*lp/(2*(1+kh))/coil_q}
lsa s1 sam {ls/(2*(1+kh))}
rsa sam sct {2*3.14159265*coil_f0*ls/(2*(1+kh))/coil_q}
lsb sct sbm {ls/(2*(1+kh))}
rsb sbm s2 {2*3.14159265*coil_f0*ls/(2*(1+kh))/coil_q}
kpp lpa lpb {kh}
kss lsa lsb {kh}
kaa lpa lsa {k}
kbb lpb lsb {k}
kab lpa lsb {k*kh}
kba lpb lsa {k*kh}
.ends xfmr_ct
