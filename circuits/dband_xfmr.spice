* Centre-tapped coupled-coil model
* Each coil is two coupled halves, so the taps carry the common mode. lp and ls are the
* differential (end to end) inductances. Coupling between the coils is k end to end, taken
* as one value kx between every primary half and every secondary half.
.subckt dband_xfmr p1 pt p2 s1 st s2 gnd lp=100p ls=100p k=0.55 kh=0.25 q=16 fq=140e9 cterm=3f
.param lhp={lp/(2*(1+kh))}
.param lhs={ls/(2*(1+kh))}
.param kx={k*(1+kh)/2}
.param rhp={2*3.14159265*fq*lp/(2*q)}
.param rhs={2*3.14159265*fq*ls/(2*q)}

* primary halves
lpa p1 npa {lhp}
rpa npa pt {rhp}
lpb pt npb {lhp}
rpb npb p2 {rhp}

* secondary halves
lsa s1 nsa {lhs}
rsa nsa st {rhs}
lsb st nsb {lhs}
rsb nsb s2 {rhs}

* half to half coupling of a single-turn coil
kpp lpa lpb {kh}
kss lsa lsb {kh}

* primary to secondary
kaa lpa lsa {kx}
kab lpa lsb {kx}
kba lpb lsa {kx}
kbb lpb lsb {kx}

* shield wall
cp1 p1 gnd {cterm}
cp2 p2 gnd {cterm}
cpt pt gnd {cterm}
cs1 s1 gnd {cterm}
cs2 s2 gnd {cterm}
cst st gnd {cterm}
.ends dband_xfmr
