* ------------------------------------------------------------------------------
* cmos_buffer.spice -- ring outputs to rail-to-rail clock
* ------------------------------------------------------------------------------

.subckt cmos_buffer inp inn out ib_buf vdd vss

* bias
XPPIN  ib_buf ib_buf vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA, pin near 1 V
XPREF  nref   ib_buf vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 with XPPIN
XNREF  nref   nref   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit for the tail
XNT    tail   nref   vss    vss  sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 140 uA, speed at 2.1 GHz

* input pair
XIP    dp     inp    tail   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small load on the ring
XIN    dn     inn    tail   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small load on the ring
XPDP   dp     dp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ L 0.2 limits mirror offset
XPDN   dn     dn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ L 0.2 limits mirror offset

* output branch
XPUP   mid    dp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=14.5 l=0.2 ad=4.205 as=4.205 pd=29.58 ps=29.58  $ 2.4x, offsets the drain-voltage error
XPMN   dm     dn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1 with XPDN
XNMD   dm     dm     vss    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of XNDN
XNDN   mid    dm     vss    vss  sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2x pull-down

* output inverters
XN1    midb   mid    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on mid
XP1    midb   mid    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for a centred trip point
XN2    out    midb   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 20 fF
XP2    out    midb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x, equal edges

.ends cmos_buffer
