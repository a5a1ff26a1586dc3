* ------------------------------------------------------------------------------
* bias_tb.sp -- bias start-up, output currents and power-down
* ------------------------------------------------------------------------------
.include corner.spice
.include spice/bias.spice
.option method=trap

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------
* The supply ramps slowly, so no edge couples the core out of its zero state.
Vsupply vdd   0 pwl(0 0 5u {vdd})
Ven     en_in 0 pwl(0 0 5u {vdd} 14u {vdd} 14.05u 0 18u 0 18.05u {vdd})
Ren     en_in en 1k

Xbias vdd 0 en ib_cp ib_amp ib_ring ib_buf bias

* ------------------------------------------------------------------------------
* Receiving diodes
* ------------------------------------------------------------------------------
* Each diode has its own supply so its source current reads the sunk current.
Vcp   vdd_cp   0 pwl(0 0 5u {vdd})
Vamp  vdd_amp  0 pwl(0 0 5u {vdd})
Vring vdd_ring 0 pwl(0 0 5u {vdd})
Vbuf  vdd_buf  0 pwl(0 0 5u {vdd})
XDcp   ib_cp   ib_cp   vdd_cp   vdd_cp   sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDamp  ib_amp  ib_amp  vdd_amp  vdd_amp  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDring ib_ring ib_ring vdd_ring vdd_ring sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two cmos_buffer diodes in parallel
XDbuf1 ib_buf  ib_buf  vdd_buf  vdd_buf  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbuf2 ib_buf  ib_buf  vdd_buf  vdd_buf  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 5n 26u

* running currents
meas tran i_cp     avg i(Vcp)     from=12u to=13u
meas tran i_amp    avg i(Vamp)    from=12u to=13u
meas tran i_ring   avg i(Vring)   from=12u to=13u
meas tran i_buf    avg i(Vbuf)    from=12u to=13u
meas tran i_supply avg i(Vsupply) from=12u to=13u
meas tran v_cp     avg v(ib_cp)   from=12u to=13u

* start-up: ring output reaches 90 % of its running value
let ring_target = 0.9*i_ring
meas tran t_start when i(Vring)=ring_target cross=1

* power-down
meas tran off_cp     avg i(Vcp)     from=17u to=18u
meas tran off_ring   avg i(Vring)   from=17u to=18u
meas tran off_supply avg i(Vsupply) from=17u to=18u

* restart from enable
meas tran t_restart when i(Vring)=ring_target cross=last
meas tran again_ring avg i(Vring) from=25u to=26u

let ib_cp_ua      = -i_cp*1e6
let ib_amp_ua     = -i_amp*1e6
let ib_ring_ua    = -i_ring*1e6
let ib_buf_ua     = -i_buf*1e6
let bias_supply_ua = -i_supply*1e6
let total_ua      = ib_cp_ua + ib_amp_ua + ib_ring_ua + ib_buf_ua + bias_supply_ua
let start_us      = t_start*1e6
let off_cp_na     = -off_cp*1e9
let off_ring_na   = -off_ring*1e9
let off_supply_na = -off_supply*1e9
let restart_ns    = (t_restart - 18e-6)*1e9
let again_ring_ua = -again_ring*1e6
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "bias_core_ua = $&bias_supply_ua"
echo "bias_total_ua = $&total_ua"
echo "ib_cp_pin_v = $&v_cp"
echo "start_us = $&start_us"
echo "off_cp_na = $&off_cp_na"
echo "off_ring_na = $&off_ring_na"
echo "off_core_na = $&off_supply_na"
echo "restart_ns = $&restart_ns"
echo "ib_ring_restart_ua = $&again_ring_ua"
.endc
.end
