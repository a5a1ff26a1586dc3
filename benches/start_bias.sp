* start_bias -- ring's filtered tail gate 100 reference cycles after enable
* ------------------------------------------------------------------------------
* start_bias.sp -- bias start-up seen at the ring's filtered tail gate
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap klu
.save v(ib_ring) v(xring.ibf) v(en)

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Enable rises at 10 ns and the controller opens the filter 100 reference
* cycles (2.0 us) later, where ibf is read.
.param rise=10n startup=2u
.csparam release_time={rise+startup}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The enable source holds the inverse of en, with a 100 ps edge through
* 1 kohm into a kit inverter. Its DC value is low, so that the operating
* point alone has en high and gives the settled state.
Vsupply   vdd       0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Vband     band      0    {vdd}
Vctrl     vctrl     0    0.40
Ven       en_n      0    dc 0 pwl(0 {vdd} {rise} {vdd} {rise+0.1n} 0)
Ren       en_n      en_in 1k
Xen       en_in     0    0    vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
* The ring is the load of ib_ring: its pin diode, the filter with its
* bypass closed (fstart high) and the fixed part's gate. The ring's own
* enable is held low, so that it does not oscillate and the run takes long
* steps. The fixed part's gate then sits in triode with no drain current,
* which gives ibf more capacitance than in the running ring, so its
* settling here is if anything slower.
Xbias     vdd 0 en ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbuf1    ib_buf    ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbuf2    ib_buf    ib_buf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xring     vctrl band band band 0 vdd ring_p ring_n ib_ring vdd 0 ring

.control
set num_threads=1
set numdgt=10

* ------------------------------------------------------------------------------
* Settled state and start-up
* ------------------------------------------------------------------------------
op
let ib_ring_op = v(ib_ring)
let ibf_op = v(xring.ibf)

tran 1n 2.02u 0 2n
let ib_ring_settled = op1.ib_ring_op
let ibf_settled = op1.ibf_op
let ib_ring_release = -1
let ibf_release = -1
let en_rise = -1
meas tran en_rise when v(en)=0.9 rise=1
meas tran ib_ring_release find v(ib_ring) at=$&release_time
meas tran ibf_release find v(xring.ibf) at=$&release_time
let found = en_rise gt 0 and ib_ring_release gt 0 and ibf_release gt 0 and ibf_settled gt 0

if found
  let ib_ring_mv = 1e3*(ib_ring_release - ib_ring_settled)
  let ibf_mv = 1e3*(ibf_release - ibf_settled)
  let lag_mv = 1e3*(ibf_release - ib_ring_release)
  let gate_uv = 1e3*abs(ibf_mv)
  echo "ib_ring_settled_v = $&ib_ring_settled"
  echo "ibf_settled_v = $&ibf_settled"
  echo "ib_ring_shift_mv = $&ib_ring_mv"
  echo "filter_lag_mv = $&lag_mv"
  echo "gate_shift_mv = $&ibf_mv"
  echo "gate_error_uv = $&gate_uv"
else
  echo "start_bias: en edge or filter nodes not read, no gate_error_uv"
end
.endc
.end
