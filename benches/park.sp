* park -- park moves between the ladder taps, settling of vctrl
* ------------------------------------------------------------------------------
* park.sp -- vctrl against the selected tap 320 ns after each park move
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* KLU solves the same equations as the default sparse solver, faster.
.option method=trap klu
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies, bias and static controls
* ------------------------------------------------------------------------------
Vsupply   vdd       0    {vdd}
Vpump     vdd_pump  0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Vicp3     icp3      0    {vdd}
Vicp2     icp2      0    0
Vicp1     icp1      0    {vdd}
Vicp0     icp0      0    0
Vpark     park      0    {vdd}

Xbias     vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias
* ring and buffer bias inputs
XDring    ib_ring   ib_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbuf1    ib_buf    ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbuf2    ib_buf    ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Detector outputs idle, from kit inverters
* ------------------------------------------------------------------------------
Vidle_hi  idle_hi   0    {vdd}
Vidle_lo  idle_lo   0    0
Xup       idle_hi   0    0    vdd_logic vdd_logic up  sky130_fd_sc_hd__inv_2
Xupb      idle_lo   0    0    vdd_logic vdd_logic upb sky130_fd_sc_hd__inv_2
Xdn       idle_hi   0    0    vdd_logic vdd_logic dn  sky130_fd_sc_hd__inv_2
Xdnb      idle_lo   0    0    vdd_logic vdd_logic dnb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Tap moves of the band search and gain trim
* ------------------------------------------------------------------------------
* tap2 tap1 tap0: 001 mid, 100 bottom, 110 top, 010 high, 000 low, 001 mid,
* one move every 500 ns from 100 ns. Each source holds the inverse of its
* line, with 100 ps edges through 1 kohm into a kit inverter.
Vtap2     tap2_n    0    pwl(0 {vdd} 100n {vdd} 100.1n 0 1100n 0 1100.1n {vdd})
Vtap1     tap1_n    0    pwl(0 {vdd} 600n {vdd} 600.1n 0 1600n 0 1600.1n {vdd})
Vtap0     tap0_n    0    pwl(0 0 100n 0 100.1n {vdd} 2100n {vdd} 2100.1n 0)
Rtap2     tap2_n    tap2_in 1k
Rtap1     tap1_n    tap1_in 1k
Rtap0     tap0_n    tap0_in 1k
Xtap2     tap2_in   0    0    vdd_logic vdd_logic tap2 sky130_fd_sc_hd__inv_1
Xtap1     tap1_in   0    0    vdd_logic vdd_logic tap1 sky130_fd_sc_hd__inv_1
Xtap0     tap0_in   0    0    vdd_logic vdd_logic tap0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Pump, filter and the ring's control input
* ------------------------------------------------------------------------------
Xpump     up upb dn dnb icp3 icp2 icp1 icp0 park tap2 tap1 tap0 cp_out c1_top ib_cp ib_amp
+ vdd_pump 0 charge_pump
Xfilter   cp_out c1_top vctrl 0 loop_filter
XCvin     vctrl     0    sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.control
set num_threads=1
tran 0.5n 2.60025u

* ------------------------------------------------------------------------------
* Distance from the tap over each count window
* ------------------------------------------------------------------------------
* The distance is taken from 16 reference cycles (320 ns) after the move for
* 160 ns, to the next move. The bottom-to-top move is the largest but upward,
* where the boost PMOS sources far more than the sink's 200 uA, so it gets the
* same 16 cycles as the rest.
let settle_mv = 0
let move = 0
while move < 5
  let commanded = 100e-9 + move*500e-9
  let window_open = commanded + 320e-9
  let window_close = window_open + 160e-9
  if move = 0
    let error = v(vctrl) - v(xpump.tap_bottom)
  end
  if move = 1
    let error = v(vctrl) - v(xpump.tap_top)
  end
  if move = 2
    let error = v(vctrl) - v(xpump.tap_high)
  end
  if move = 3
    let error = v(vctrl) - v(xpump.tap_low)
  end
  if move = 4
    let error = v(vctrl) - v(xpump.tap_mid)
  end
  let error_max = 1
  let error_min = -1
  meas tran error_max max error from=$&window_open to=$&window_close
  meas tran error_min min error from=$&window_open to=$&window_close
  let distance = max(abs(error_max), abs(error_min))*1e3
  set index = "$&move"
  echo "park_move{$index}_mv = $&distance"
  if distance > settle_mv
    let settle_mv = distance
  end
  let move = move + 1
end

* ------------------------------------------------------------------------------
* Tap levels as a share of the supply
* ------------------------------------------------------------------------------
* Taken 400 ns after the first move, since the buffer input kicks the ladder
* by up to 0.1 V for about 200 ns after each move.
meas tran tap_bottom avg v(xpump.tap_bottom) from=0.5u to=0.55u
meas tran tap_low avg v(xpump.tap_low) from=0.5u to=0.55u
meas tran tap_high avg v(xpump.tap_high) from=0.5u to=0.55u
meas tran tap_top avg v(xpump.tap_top) from=0.5u to=0.55u
let bottom_ratio = tap_bottom/vsupply
let low_ratio = tap_low/vsupply
let high_ratio = tap_high/vsupply
let top_ratio = tap_top/vsupply
echo "tap_bottom_ratio = $&bottom_ratio"
echo "tap_low_ratio = $&low_ratio"
echo "tap_high_ratio = $&high_ratio"
echo "tap_top_ratio = $&top_ratio"
echo "park_settle_mv = $&settle_mv"
.endc
.end
