* ------------------------------------------------------------------------------
* pfd.spice -- tri-state phase-frequency detector
* ------------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ref receiver
XMPref1         ref_bar       ref           vdd           vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ weak pull-up puts the rising trip point low
XMNref1         ref_bar       ref           vss           vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 2x pull-down: fires early on the slow ref edge
XMPref2         ref_clean     ref_bar       vdd           vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives set and arm gates
XMNref2         ref_clean     ref_bar       vss           vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives set and arm gates

* fb receiver
XMPfb1          fb_bar        fb            vdd           vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sharp fb edge needs no skewed trip point
XMNfb1          fb_bar        fb            vss           vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sharp fb edge needs no skewed trip point
XMPfb2          fb_clean      fb_bar        vdd           vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as ref2
XMNfb2          fb_clean      fb_bar        vss           vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as ref2

* up edge capture and arming latch
XMPupseta       up_setb       ref_clean     vdd           vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ fast pull-up into the 8 um output gate
XMPupsetb       up_setb       up_arm        vdd           vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ fast pull-up into the 8 um output gate
XMNupseta       up_setb       ref_clean     up_set_stack  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pair, matches the pull-up
XMNupsetb       up_set_stack  up_arm        vss           vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pair, matches the pull-up
XMPuparma       up_arm        up_armb       vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMPuparmb       up_arm        ref_clean     vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNuparma       up_arm        up_armb       up_arm_stack  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNuparmb       up_arm_stack  ref_clean     vss           vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMPuparmba      up_armb       upb           vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMPuparmbb      up_armb       up_arm        vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNuparmba      up_armb       upb           up_armb_stack  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNuparmbb      up_armb_stack  up_arm        vss           vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives

* up output latch
* Only the set and reset inputs get wide pull-ups, so each output carries
* little gate load from its partner.
XMPupa          up            upb           vdd           vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds the state only
XMPupb          up            up_setb       vdd           vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 10 fF switch load, sharp edge
XMNupa          up            upb           up_stack      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ low threshold narrows the crossing skew
XMNupb          up_stack      up_setb       vss           vss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ stacked partner of the lvt device
XMPupba         upb           up            vdd           vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds the state only
XMPupbb         upb           resetb        vdd           vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 10 fF switch load, sharp edge
XMNupba         upb           up            upb_stack     vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ low threshold narrows the crossing skew
XMNupbb         upb_stack     resetb        vss           vss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ stacked partner of the lvt device

* dn edge capture and arming latch
XMPdnseta       dn_setb       fb_clean      vdd           vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ fast pull-up into the 8 um output gate
XMPdnsetb       dn_setb       dn_arm        vdd           vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ fast pull-up into the 8 um output gate
XMNdnseta       dn_setb       fb_clean      dn_set_stack  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pair, matches the pull-up
XMNdnsetb       dn_set_stack  dn_arm        vss           vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pair, matches the pull-up
XMPdnarma       dn_arm        dn_armb       vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMPdnarmb       dn_arm        fb_clean      vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNdnarma       dn_arm        dn_armb       dn_arm_stack  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNdnarmb       dn_arm_stack  fb_clean      vss           vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMPdnarmba      dn_armb       dnb           vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMPdnarmbb      dn_armb       dn_arm        vdd           vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNdnarmba      dn_armb       dnb           dn_armb_stack  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives
XMNdnarmbb      dn_armb_stack  dn_arm        vss           vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ re-arms well before the reset arrives

* dn output latch
XMPdna          dn            dnb           vdd           vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds the state only
XMPdnb          dn            dn_setb       vdd           vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 10 fF switch load, sharp edge
XMNdna          dn            dnb           dn_stack      vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ low threshold narrows the crossing skew
XMNdnb          dn_stack      dn_setb       vss           vss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ stacked partner of the lvt device
XMPdnba         dnb           dn            vdd           vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds the state only
XMPdnbb         dnb           resetb        vdd           vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 10 fF switch load, sharp edge
XMNdnba         dnb           dn            dnb_stack     vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ low threshold narrows the crossing skew
XMNdnbb         dnb_stack     resetb        vss           vss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ stacked partner of the lvt device

* reset and its delay
* The resistor slows the falling edge into delay1, and its lvt pull-down holds
* the output low until the ramp nears threshold. That part of the delay follows
* the resistor and gate oxide rather than gate speed, so the corner spread is
* a little narrower than that of a plain inverter chain.
XMPreseta       reset_early   dn            vdd           vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives only the delay resistor
XMPresetb       reset_early   up            vdd           vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives only the delay resistor
XMNreseta       reset_early   dn            reset_stack   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives only the delay resistor
XMNresetb       reset_stack   up            vss           vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives only the delay resistor
XRdelay         reset_early   reset_ramp    vss           sky130_fd_pr__res_high_po w=0.35 l=6.3  $ with the delay1 gate, sets the reset width
XMPdelay1       reset_sharp   reset_ramp    vdd           vdd  sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ drives delay2
XMNdelay1       reset_sharp   reset_ramp    vss           vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ low trip point on the slow ramp
XMPdelay2       resetb        reset_sharp   vdd           vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ drives both output latches
XMNdelay2       resetb        reset_sharp   vss           vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives both output latches

.ends pfd
