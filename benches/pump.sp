* pump -- static phase error of detector and pump, without trim
* ------------------------------------------------------------------------------
* pump.sp -- offset that nulls the pump's net charge in 1 GHz lock
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* KLU solves the same equations as the default sparse solver, faster, and
* only the nodes that the checks read are kept.
* Truncation error is held tight with trtol, and the step limit is loose.
* With the default trtol and a 100 ps limit, the drawn detector's charge per
* cycle jumped by up to 2 fC from one offset to the next. At trtol 0.5 and
* 200 ps the null lies 0.5 ps from a run at trtol 1 and 10 ps at ff (26.0
* against 26.5 ps) and 0.1 ps at tt, in a third of that run's time
* (extracted detector, pump, filter and bias, nominal devices).
.option method=trap klu trtol=0.5
.save v(ref) v(fb) i(vhold)
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Lock conditions
* ------------------------------------------------------------------------------
* Code 10 is what the trim gives near 1 GHz, and C1 is held at the lock
* control voltage. fb runs 14 ps a cycle slower than ref, so the offset slides
* from about -92 to +62 ps over the run, -64 to +62 ps over the fitted
* cycles, and each cycle sees a new one.
.param vlock=0.8
.param ref_period=20n slide=14p fb_lead=111p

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
Vpark     park      0    0
Vtap2     tap2      0    0
Vtap1     tap1      0    0
Vtap0     tap0      0    {vdd}

Xbias     vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias
* ring and buffer bias inputs
XDring    ib_ring   ib_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbuf1    ib_buf    ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbuf2    ib_buf    ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Reference and feedback clocks
* ------------------------------------------------------------------------------
* ref from off the block: 1 ns edges through 1 kohm and its wire
Vref      ref_source 0   pulse(0 {vdd} 5n 1n 1n 9n {ref_period})
Rref      ref_source ref 1k
Cwref     ref       0    100f
* fb from the divider's output inverter, here a kit inverter
Vfb       fb_drive  0    pulse({vdd} 0 {5.5n - fb_lead} 100p 100p {ref_period/2} {ref_period + slide})
Xfb       fb_drive  0    0    vdd_logic vdd_logic fb sky130_fd_sc_hd__inv_2
Cwfb      fb        0    5f

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------
Xpfd      ref fb up upb dn dnb vdd 0 pfd
Cwup      up        0    3f
Cwupb     upb       0    3f
Cwdn      dn        0    3f
Cwdnb     dnb       0    3f
Xpump     up upb dn dnb icp3 icp2 icp1 icp0 park tap2 tap1 tap0 cp_out c1_top ib_cp ib_amp
+ vdd_pump 0 charge_pump
Xfilter   cp_out c1_top vctrl 0 loop_filter
* ring control input and its wire
XCvin     vctrl     0    sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* C1 held at the lock voltage: its current is the pump's net charge
Vhold     hold      0    {vlock}
Rhold     hold      c1_top 1

* Start the detector idle and armed, since every latch is bistable at power-up
.ic v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
.ic v(xpfd.up_arm)={vdd} v(xpfd.dn_arm)={vdd}

.control
set num_threads=1
let threshold = vsupply/2
tran 10p 245.005n 0 200p

* ------------------------------------------------------------------------------
* Charge per cycle against offset
* ------------------------------------------------------------------------------
* Cycles 2 to 11. The operating point already holds the replica loop near its
* running value, and on the schematic pump only the first cycle's charge was
* off (by up to 0.17 fC), and ten cycles of lead-in gave the same null within
* 0.05 ps. The offset is
* taken at the detector's pins, ref minus fb, so a positive one drives up.
let cycles = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let failed = 0
let k = 2
while k < 12
  let window = 5e-9 + k*20e-9 - 4e-9
  let ref_edge = -1
  let fb_edge = -1
  let charge = 0
  meas tran ref_edge when v(ref)=$&threshold rise=1 td=$&window
  meas tran fb_edge when v(fb)=$&threshold rise=1 td=$&window
  if ref_edge < 0 or fb_edge < 0
    let failed = failed + 1
  else
    let start = ref_edge - 5e-9
    let stop = ref_edge + 15e-9
    meas tran charge integ i(vhold) from=$&start to=$&stop
    * current out of the hold source into C1 is charge delivered by the pump
    let offset_ps = (fb_edge - ref_edge)*1e12
    let charge_fc = charge*1e15
    let cycles = cycles + 1
    let sum_x = sum_x + offset_ps
    let sum_y = sum_y + charge_fc
    let sum_xx = sum_xx + offset_ps*offset_ps
    let sum_xy = sum_xy + offset_ps*charge_fc
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Null offset from a straight-line fit
* ------------------------------------------------------------------------------
let spread = cycles*sum_xx - sum_x*sum_x
let gain = (cycles*sum_xy - sum_x*sum_y)/spread
let intercept = (sum_y - gain*sum_x)/cycles
let null_ps = -intercept/gain
* fC per ps is mA
let icp_ua = abs(gain)*1e3
let spe = abs(null_ps)
if failed > 0 or cycles < 10
  let spe = 1e6
end
echo "cycles_fitted = $&cycles"
echo "pump_gain_ua = $&icp_ua"
echo "charge_at_zero_fc = $&intercept"
echo "null_offset_ps = $&null_ps"
echo "spe_ps = $&spe"
.endc
.end
