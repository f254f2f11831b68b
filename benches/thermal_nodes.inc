* HBT thermal nodes of the amplifier near their enabled rise
* Away from 27 C an operating point that starts them cold hands the kit's temperature limiter a NaN
* and falls back to gmin stepping; starting them near 10 K (CE) and 15 K (CB) avoids that.
.nodeset v(xamp.xcore.xs1.xqce_p1.t)=10 v(xamp.xcore.xs1.xqcb_p1.t)=15 v(xamp.xcore.xs1.xqce_p2.t)=10 v(xamp.xcore.xs1.xqcb_p2.t)=15
.nodeset v(xamp.xcore.xs1.xqce_p3.t)=10 v(xamp.xcore.xs1.xqcb_p3.t)=15 v(xamp.xcore.xs1.xqce_n1.t)=10 v(xamp.xcore.xs1.xqcb_n1.t)=15
.nodeset v(xamp.xcore.xs1.xqce_n2.t)=10 v(xamp.xcore.xs1.xqcb_n2.t)=15 v(xamp.xcore.xs1.xqce_n3.t)=10 v(xamp.xcore.xs1.xqcb_n3.t)=15
.nodeset v(xamp.xcore.xs2.xqce_p1.t)=10 v(xamp.xcore.xs2.xqcb_p1.t)=15 v(xamp.xcore.xs2.xqce_p2.t)=10 v(xamp.xcore.xs2.xqcb_p2.t)=15
.nodeset v(xamp.xcore.xs2.xqce_p3.t)=10 v(xamp.xcore.xs2.xqcb_p3.t)=15 v(xamp.xcore.xs2.xqce_p4.t)=10 v(xamp.xcore.xs2.xqcb_p4.t)=15
.nodeset v(xamp.xcore.xs2.xqce_n1.t)=10 v(xamp.xcore.xs2.xqcb_n1.t)=15 v(xamp.xcore.xs2.xqce_n2.t)=10 v(xamp.xcore.xs2.xqcb_n2.t)=15
.nodeset v(xamp.xcore.xs2.xqce_n3.t)=10 v(xamp.xcore.xs2.xqcb_n3.t)=15 v(xamp.xcore.xs2.xqce_n4.t)=10 v(xamp.xcore.xs2.xqcb_n4.t)=15
.nodeset v(xamp.xcore.xbias.xqrep1.t)=10 v(xamp.xcore.xbias.xqrep2.t)=10
