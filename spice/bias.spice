* ------------------------------------------------------------------------------
* bias.spice -- beta-multiplier bias with start-up and power-down
* ------------------------------------------------------------------------------

.subckt bias vdd vss en ib_cp ib_amp ib_ring ib_buf

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
* minimum size: static control
XMinvp  disable en      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn  disable en      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* low-threshold PMOS mirror: leaves headroom for the degenerated branch at 1.71 V, cold
XMp1    gate_n  gate_p  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2    gate_p  gate_p  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn1    gate_n  gate_n  vss     vss sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 2 um throughout: output resistance and matching of the 10 uA unit
* MN2 is four MN1 in parallel, which puts about 0.09 V on the 8.8 kohm resistor.
XMn2    gate_p  gate_n  degen   vss sky130_fd_pr__nfet_01v8     w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen degen   vss     vss     sky130_fd_pr__res_high_po w=1 l=26

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up is long and weak (well under 1 uA) so the running core holds kick low.
XMsu1   kick    disable vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* short and strong against the pull-up
XMsu2   kick    gate_n  vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsu3   gate_p  kick    vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* minimum size: static clamps
XMpdp   gate_p  en      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdn   gate_n  disable vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdk   kick    disable vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Current sinks
* ------------------------------------------------------------------------------
* one MN1 per 10 uA, with MN1's length for ratio accuracy
XMcp    ib_cp   gate_n  vss     vss sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMamp   ib_amp  gate_n  vss     vss sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMring  ib_ring gate_n  vss     vss sky130_fd_pr__nfet_01v8     w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf   ib_buf  gate_n  vss     vss sky130_fd_pr__nfet_01v8     w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
