* Centre-tapped coupled-coil model
* Each winding is two coupled halves, so the taps carry the common mode. lp and ls are the end-to-end
* inductances at fq; budget/coils.py gives the values that follow from the drawn geometry.
.subckt dband_xfmr p1 pt p2 s1 st s2 gnd lp=100p ls=100p k=0.5 kr=0.7 khp=0.2 khs=0.2 q=16 fq=140e9
+ rdcp=0.5 rdcs=0.5 cee=1.5f cex=0.1f cet=1.5f cte=1.5f ctt=3.5f llp=9p lls=9p klp=0.3 kls=0.3 ltp=3.5p lts=3.5p
+ cterm=3f lscale=1 cscale=1
.param wq={2*3.14159265*fq}

* lscale moves every inductance together and cscale every interwinding capacitance,
* for the tolerance runs

* Loss ladder of each half: rdc/2, then R||L sections with corners at fq/2 and 2 fq and r2 = 2 r1.
* At fq they give 0.8 r1 + 0.2 r2, sized so that the series R of the winding is wq*l/q exactly;
* rdc must stay below that, or the sections turn negative.
.param r1p={(wq*lp/q - rdcp)/2.4}
.param r1s={(wq*ls/q - rdcs)/2.4}
.param l1p={2*r1p/wq}
.param l1s={2*r1s/wq}
.param l2p={r1p/wq}
.param l2s={r1s/wq}

* ladder inductance left at fq comes off the coupled part, so lp and k hold at fq
.param lmp={(lp/2 - 0.2*l1p - 0.8*l2p)/(1+khp)}
.param lms={(ls/2 - 0.2*l1s - 0.8*l2s)/(1+khs)}
.param kxs={k*sqrt(lp*ls)/(2*sqrt(lmp*lms)*(1+kr))}
.param kxc={kr*kxs}

* leads, each pair side by side
llp1 p1 np1 {llp*lscale}
llp2 p2 np2 {llp*lscale}
lls1 s1 ns1 {lls*lscale}
lls2 s2 ns2 {lls*lscale}
kllp llp1 llp2 {klp}
klls lls1 lls2 {kls}
lltp pt npt {ltp*lscale}
llts st nst {lts*lscale}

* primary halves, mirrored about the tap
lpa np1 npa {lmp*lscale}
rpa0 npa npa1 {rdcp/2}
rpa1 npa1 npa2 {r1p}
lpa1 npa1 npa2 {l1p*lscale}
rpa2 npa2 npt {2*r1p}
lpa2 npa2 npt {l2p*lscale}
rpb2 npt npb2 {2*r1p}
lpb2 npt npb2 {l2p*lscale}
rpb1 npb2 npb1 {r1p}
lpb1 npb2 npb1 {l1p*lscale}
rpb0 npb1 npb {rdcp/2}
lpb npb np2 {lmp*lscale}

* secondary halves
lsa ns1 nsa {lms*lscale}
rsa0 nsa nsa1 {rdcs/2}
rsa1 nsa1 nsa2 {r1s}
lsa1 nsa1 nsa2 {l1s*lscale}
rsa2 nsa2 nst {2*r1s}
lsa2 nsa2 nst {l2s*lscale}
rsb2 nst nsb2 {2*r1s}
lsb2 nst nsb2 {l2s*lscale}
rsb1 nsb2 nsb1 {r1s}
lsb1 nsb2 nsb1 {l1s*lscale}
rsb0 nsb1 nsb {rdcs/2}
lsb nsb ns2 {lms*lscale}

* half to half; a single turn gives a small negative value
kpp lpa lpb {khp}
kss lsa lsb {khs}

* primary to secondary: kxs between halves on the same side, kxc across
kaa lpa lsa {kxs}
kbb lpb lsb {kxs}
kab lpa lsb {kxc}
kba lpb lsa {kxc}

* Interwinding, lumped onto ends and taps for a potential linear along each winding:
* cee end to end on the same side, cex across, cet primary end to secondary tap, cte the reverse
cx11 np1 ns1 {cee*cscale}
cx22 np2 ns2 {cee*cscale}
cx12 np1 ns2 {cex*cscale}
cx21 np2 ns1 {cex*cscale}
cx1t np1 nst {cet*cscale}
cx2t np2 nst {cet*cscale}
cxt1 npt ns1 {cte*cscale}
cxt2 npt ns2 {cte*cscale}
cxtt npt nst {ctt*cscale}

* shield wall
cp1 np1 gnd {cterm}
cp2 np2 gnd {cterm}
cpt npt gnd {cterm}
cs1 ns1 gnd {cterm}
cs2 ns2 gnd {cterm}
cst nst gnd {cterm}
.ends dband_xfmr
