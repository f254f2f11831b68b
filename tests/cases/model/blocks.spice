* two passive blocks in the form the block netlist takes, for the bypass search
.subckt dband_balun_in rfin b1p b1n vb1 gnd
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=11.75p ls=63.47p k=0.379
+ rdcp=0.063
xctune rfin gnd cap_cmim w=6.56u l=6.56u
xcb vb1 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
.subckt dband_interstage1 c1p c1n b2p b2n vcc vb2 gnd
xt c1p vcc c1n b2p vb2 b2n gnd dband_xfmr lp=91.39p ls=29.82p
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u
.ends dband_interstage1
