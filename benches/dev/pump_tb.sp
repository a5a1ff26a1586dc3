* ------------------------------------------------------------------------------
* pump_tb.sp -- pump currents, matching, lock-like charge and park move
* ------------------------------------------------------------------------------
.include corner.spice
.include stdcells.spice
.include spice/bias.spice
.include spice/charge_pump.spice
.include spice/loop_filter.spice
.option method=trap

* ------------------------------------------------------------------------------
* Run settings, changed from the control block
* ------------------------------------------------------------------------------
.param b3=1 b2=0 b1=1 b0=0
.param vhold=0.8
.param r_out=1 r_c1=1e9
.param park_on=0 tap_start=0 tap_step=0
.param up_delay=0.5u up_width=0.5u up_period=10u
.param dn_delay=1.0u dn_width=0.5u dn_period=10u

* ------------------------------------------------------------------------------
* Supplies, bias and static controls
* ------------------------------------------------------------------------------
Vsupply vdd      0 {vdd}
Vpump   vdd_pump 0 {vdd}
Vicp3   icp3 0 {b3*vdd}
Vicp2   icp2 0 {b2*vdd}
Vicp1   icp1 0 {b1*vdd}
Vicp0   icp0 0 {b0*vdd}

Xbias vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias
* ring and buffer bias inputs
XDring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDbuf1 ib_buf  ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbuf2 ib_buf  ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Detector stand-in
* ------------------------------------------------------------------------------
* Pulse sources with 50 ps edges through kit inverters. Each source carries
* the inverse of its output.
Vup_in  up_in  0 pulse({vdd} 0 {up_delay} 50p 50p {up_width} {up_period})
Vupb_in upb_in 0 pulse(0 {vdd} {up_delay} 50p 50p {up_width} {up_period})
Vdn_in  dn_in  0 pulse({vdd} 0 {dn_delay} 50p 50p {dn_width} {dn_period})
Vdnb_in dnb_in 0 pulse(0 {vdd} {dn_delay} 50p 50p {dn_width} {dn_period})
Xinvup  up_in  0 0 vdd vdd up  sky130_fd_sc_hd__inv_2
Xinvupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
Xinvdn  dn_in  0 0 vdd vdd dn  sky130_fd_sc_hd__inv_2
Xinvdnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* park and tap controls through 1 kohm, tap moves from 001 to 010 at 1 us
Vpark   park_in 0 {park_on*vdd}
Rpark   park_in park 1k
Vtap2   tap2_in 0 0
Vtap1   tap1_in 0 pwl(0 0 1u 0 1.05u {tap_step*vdd})
Vtap0   tap0_in 0 pwl(0 {tap_start*vdd} 1u {tap_start*vdd} 1.05u {(1-tap_step)*tap_start*vdd})
Rtap2   tap2_in tap2 1k
Rtap1   tap1_in tap1 1k
Rtap0   tap0_in tap0 1k

* ------------------------------------------------------------------------------
* Pump and filter
* ------------------------------------------------------------------------------
Xpump up upb dn dnb icp3 icp2 icp1 icp0 park tap2 tap1 tap0 cp_out c1_top ib_cp ib_amp
+ vdd_pump 0 charge_pump
Xfilter cp_out c1_top vctrl 0 loop_filter
* ring control input and its wire
XCvin vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* Holds: cp_out directly for static currents, c1_top for lock-like pulses.
Vhold_out hold_out 0 {vhold}
Rhold_out hold_out cp_out {r_out}
Vhold_c1  hold_c1  0 {vhold}
Rhold_c1  hold_c1  c1_top {r_c1}

.control
set num_threads=1
let code_list = vector(2)
let code_list[0] = 10
let code_list[1] = 15
let level_list = vector(3)
let level_list[0] = 0.4
let level_list[1] = 0.8
let level_list[2] = 1.2
* Vectors live in the plot of their analysis, so values carried across runs
* are kept as strings.
set worst_mismatch = 0
set worst_offset = 0

let ci = 0
while ci < 2
  let code = code_list[ci]
  if code = 10
    alterparam b3=1
    alterparam b2=0
    alterparam b1=1
    alterparam b0=0
  else
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  let li = 0
  while li < 3
    let level = level_list[li]
    let tag = floor(level*10+0.5)
    set cs = "$&code"
    set ts = "$&tag"
    alterparam vhold = $&level

    * static currents with cp_out held
    alterparam r_out=1
    alterparam r_c1=1e9
    alterparam up_delay=0.5u
    alterparam up_width=0.5u
    alterparam up_period=10u
    alterparam dn_delay=1.0u
    alterparam dn_width=0.5u
    alterparam dn_period=10u
    reset
    tran 0.2n 1.5u
    meas tran i_idle avg i(Vhold_out) from=0.3u to=0.5u
    meas tran i_up   avg i(Vhold_out) from=0.8u to=1.0u
    meas tran i_dn   avg i(Vhold_out) from=1.3u to=1.5u
    meas tran i_pump avg i(Vpump)     from=0.3u to=0.5u
    let iup = (i_up - i_idle)*1e6
    let idn = -(i_dn - i_idle)*1e6
    let mismatch = 200*(iup - idn)/(iup + idn)
    let pump_ua = -i_pump*1e6
    echo "iup_c{$cs}_v{$ts}_ua = $&iup"
    echo "idn_c{$cs}_v{$ts}_ua = $&idn"
    echo "mismatch_c{$cs}_v{$ts}_pct = $&mismatch"
    echo "pump_supply_c{$cs}_v{$ts}_ua = $&pump_ua"
    if abs(mismatch) gt $worst_mismatch
      let magnitude = abs(mismatch)
      set worst_mismatch = "$&magnitude"
    end
    let icp_mean = (iup + idn)/2
    set icp_now = "$&icp_mean"

    * lock-like pulses, 300 ps each, with C1 held
    alterparam r_out=1e9
    alterparam r_c1=1
    alterparam up_delay=0.2u
    alterparam up_width=300p
    alterparam up_period=20n
    alterparam dn_delay=0.2u
    alterparam dn_width=300p
    alterparam dn_period=20n
    reset
    tran 20p 0.9u
    meas tran i_lock avg i(Vhold_c1) from=0.4u to=0.9u
    let charge_fc = i_lock*20e-9*1e15
    let offset_ps = i_lock*20e-9/($icp_now*1e-6)*1e12
    echo "charge_c{$cs}_v{$ts}_fc = $&charge_fc"
    echo "offset_c{$cs}_v{$ts}_ps = $&offset_ps"
    if abs(offset_ps) gt $worst_offset
      let magnitude = abs(offset_ps)
      set worst_offset = "$&magnitude"
    end
    let li = li + 1
  end
  let ci = ci + 1
end
echo "worst_mismatch_pct = $worst_mismatch"
echo "worst_offset_ps = $worst_offset"

* park move from the mid tap to the high tap
alterparam r_out=1e9
alterparam r_c1=1e9
alterparam park_on=1
alterparam tap_start=1
alterparam tap_step=1
alterparam up_delay=0.2u
alterparam up_width=300p
alterparam up_period=20n
alterparam dn_delay=0.2u
alterparam dn_width=300p
alterparam dn_period=20n
reset
tran 0.2n 1.6u
let park_error = v(vctrl) - v(xpump.tap_high)
let mid_error = v(vctrl) - v(xpump.tap_mid)
meas tran mid_at_step find mid_error at=0.99u
* last time outside the 2 mV band, from the tap command at 1 us
let outside = time*(abs(park_error) gt 0.002)
let settle_ns = (vecmax(outside) - 1e-6)*1e9
meas tran err_max max park_error from=1.32u to=1.6u
meas tran err_min min park_error from=1.32u to=1.6u
let park_error_max_mv = max(abs(err_max), abs(err_min))*1e3
let park_mid_error_mv = mid_at_step*1e3
echo "park_mid_error_mv = $&park_mid_error_mv"
echo "park_settle_ns = $&settle_ns"
echo "park_error_after_320ns_mv = $&park_error_max_mv"
.endc
.end
