* ------------------------------------------------------------------------------
* post_divider.spice -- divide by 1, 2 or 4 with glitch-free select
* ------------------------------------------------------------------------------

.subckt post_divider clk sel1 sel2 sel4 clk_out vdd vss

* ------------------------------------------------------------------------------
* Divide by 2 and 4
* ------------------------------------------------------------------------------
* 0.64/0.84 um: clk rate, margin to 2.2 GHz
* toggle
XMhalfp1    half_u0    half      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMhalfp2    half_x     clk       half_u0    vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMhalfn1    half_x     half      vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMhalfp3    half_y     clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMhalfn2    half_y     half_x    half_e     vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMhalfn3    half_e     clk       vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMhalfp4    half       half_y    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMhalfn4    half       clk       half_f     vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMhalfn5    half_f     half_y    vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
* Johnson pair, so quarter moves on the same clk edge as half
XMjap1      ja_u0      johnson_b vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjap2      ja_x       clk       ja_u0      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjan1      ja_x       johnson_b vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjap3      ja_y       clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjan2      ja_y       ja_x      ja_e       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjan3      ja_e       clk       vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjap4      johnson_a  ja_y      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjan4      johnson_a  clk       ja_f       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjan5      ja_f       ja_y      vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjap       quarter    johnson_a vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjan       quarter    johnson_a vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMjbp1      jb_u0      quarter   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjbp2      jb_x       clk       jb_u0      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjbn1      jb_x       quarter   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjbp3      jb_y       clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjbn2      jb_y       jb_x      jb_e       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjbn3      jb_e       clk       vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjbp4      johnson_b  jb_y      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMjbn4      johnson_b  clk       jb_f       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMjbn5      jb_f       jb_y      vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86

* ------------------------------------------------------------------------------
* Select strobes
* ------------------------------------------------------------------------------
* A strobe rises on a falling clk edge while its own divided clock is low,
* and only there may that path's enable change. The unused input of
* strobe1 is grounded so the three strobes match in delay.
XMstrobe1p1 strobe1_u  clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMstrobe1p2 strobe1    vss       strobe1_u  vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMstrobe1n1 strobe1    clk       vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMstrobe1n2 strobe1    vss       vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMstrobe2p1 strobe2_u  clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMstrobe2p2 strobe2    half      strobe2_u  vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMstrobe2n1 strobe2    clk       vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMstrobe2n2 strobe2    half      vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMstrobe4p1 strobe4_u  clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMstrobe4p2 strobe4    quarter   strobe4_u  vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMstrobe4n1 strobe4    clk       vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMstrobe4n2 strobe4    quarter   vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Synchronisers and interlock
* ------------------------------------------------------------------------------
* An enable turns on only once both other enables are off, so a select
* change breaks one path before it makes the next. The select is
* resampled first, so a late select edge can upset only the synchroniser.
* path 1, synchroniser at minimum size
XMsync1p1   sync1_u0   sel1      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync1p2   sync1_x    strobe1   sync1_u0   vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync1n1   sync1_x    sel1      vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync1p3   sync1_y    strobe1   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync1n2   sync1_y    sync1_x   sync1_e    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync1n3   sync1_e    strobe1   vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync1p4   sync1_b    sync1_y   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync1n4   sync1_b    strobe1   sync1_f    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync1n5   sync1_f    sync1_y   vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
* path 1 enable, wide PMOS for its four-high pull-up
XMenable1p1 enable1_u0 sync1_b   vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable1p2 enable1_u1 enable2   enable1_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable1p3 enable1_u2 enable4   enable1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable1p4 enable1_x  strobe1   enable1_u2 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable1n1 enable1_x  sync1_b   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1n2 enable1_x  enable2   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1n3 enable1_x  enable4   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1p5 enable1_y  strobe1   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1n4 enable1_y  enable1_x enable1_e  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1n5 enable1_e  strobe1   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1p6 enable1    enable1_y vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable1n6 enable1    strobe1   enable1_f  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable1n7 enable1_f  enable1_y vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
* path 2, synchroniser at minimum size
XMsync2p1   sync2_u0   sel2      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync2p2   sync2_x    strobe2   sync2_u0   vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync2n1   sync2_x    sel2      vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync2p3   sync2_y    strobe2   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync2n2   sync2_y    sync2_x   sync2_e    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync2n3   sync2_e    strobe2   vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync2p4   sync2_b    sync2_y   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync2n4   sync2_b    strobe2   sync2_f    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync2n5   sync2_f    sync2_y   vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
* path 2 enable, wide PMOS for its four-high pull-up
XMenable2p1 enable2_u0 sync2_b   vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable2p2 enable2_u1 enable1   enable2_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable2p3 enable2_u2 enable4   enable2_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable2p4 enable2_x  strobe2   enable2_u2 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable2n1 enable2_x  sync2_b   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2n2 enable2_x  enable1   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2n3 enable2_x  enable4   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2p5 enable2_y  strobe2   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2n4 enable2_y  enable2_x enable2_e  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2n5 enable2_e  strobe2   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2p6 enable2    enable2_y vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable2n6 enable2    strobe2   enable2_f  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable2n7 enable2_f  enable2_y vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
* path 4, synchroniser at minimum size
XMsync4p1   sync4_u0   sel4      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync4p2   sync4_x    strobe4   sync4_u0   vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync4n1   sync4_x    sel4      vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync4p3   sync4_y    strobe4   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync4n2   sync4_y    sync4_x   sync4_e    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync4n3   sync4_e    strobe4   vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync4p4   sync4_b    sync4_y   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMsync4n4   sync4_b    strobe4   sync4_f    vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMsync4n5   sync4_f    sync4_y   vss        vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
* path 4 enable, wide PMOS for its four-high pull-up
XMenable4p1 enable4_u0 sync4_b   vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable4p2 enable4_u1 enable1   enable4_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable4p3 enable4_u2 enable2   enable4_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable4p4 enable4_x  strobe4   enable4_u2 vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable4n1 enable4_x  sync4_b   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4n2 enable4_x  enable1   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4n3 enable4_x  enable2   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4p5 enable4_y  strobe4   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4n4 enable4_y  enable4_x enable4_e  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4n5 enable4_e  strobe4   vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4p6 enable4    enable4_y vdd        vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMenable4n6 enable4    strobe4   enable4_f  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMenable4n7 enable4_f  enable4_y vss        vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86

* ------------------------------------------------------------------------------
* Gating and output driver
* ------------------------------------------------------------------------------
* Rise and fall delays are matched, so divide by 1 passes the clk duty
* cycle within 10 ps at tt and ssc.
XMgate1n1   gate1_w0   enable1   vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate1n2   gated1_b   clk       gate1_w0   vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate1p1   gated1_b   enable1   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate1p2   gated1_b   clk       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate2n1   gate2_w0   enable2   vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate2n2   gated2_b   half      gate2_w0   vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate2p1   gated2_b   enable2   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate2p2   gated2_b   half      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate4n1   gate4_w0   enable4   vss        vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate4n2   gated4_b   quarter   gate4_w0   vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate4p1   gated4_b   enable4   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMgate4p2   gated4_b   quarter   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMmergen1   merge_w0   gated1_b  vss        vss sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMmergen2   merge_w1   gated2_b  merge_w0   vss sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMmergen3   merged     gated4_b  merge_w1   vss sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMmergep1   merged     gated1_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=1.6   l=0.15 ad=0.464    as=0.464    pd=3.78  ps=3.78
XMmergep2   merged     gated2_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=1.6   l=0.15 ad=0.464    as=0.464    pd=3.78  ps=3.78
XMmergep3   merged     gated4_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=1.6   l=0.15 ad=0.464    as=0.464    pd=3.78  ps=3.78
XMprep      merged_b   merged    vdd        vdd sky130_fd_pr__pfet_01v8 w=2.2   l=0.15 ad=0.638    as=0.638    pd=4.98  ps=4.98
XMpren      merged_b   merged    vss        vss sky130_fd_pr__nfet_01v8 w=1.1   l=0.15 ad=0.319    as=0.319    pd=2.78  ps=2.78
* 4/9 um: four clkbuf_16 inputs and 50 fF of wire, about 80 fF
XMdrivep    clk_out    merged_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=9     l=0.15 ad=2.61     as=2.61     pd=18.58 ps=18.58
XMdriven    clk_out    merged_b  vss        vss sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16     as=1.16     pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* estimated wire load, clk spine and driver input
Cwclk       clk        vss       3f
Cwmergedb   merged_b   vss       2f

.ends post_divider

