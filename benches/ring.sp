* ring -- fastest band's frequency across the control window, ring on its own bias
* ------------------------------------------------------------------------------
* ring.sp -- ring frequency at settled control voltages
* ------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* KLU solves the same equations as the default sparse solver, faster, and
* only the nodes that the checks read are kept.
.option method=trap klu
.save v(ring_p) v(ring_n)

* ------------------------------------------------------------------------------
* Band and control staircase
* ------------------------------------------------------------------------------
* Band 0 switches in no bank unit, so it is the fastest band. vctrl starts at
* 0.40 V and climbs in 0.40 V steps to 1.20 V, the window's ends and middle
* as in the osc bench. The first level is held for
* the ring's start-up, each later one for hold. A 40 ns hold leaves the
* slowest level's window (882 MHz at ss, -40 C) about 7 ns short of the next
* step. Holds of 120 and 45 ns read f_high_mhz 0.02% higher (extracted
* layout, tt, ss and ff), since the ring's frequency still creeps slowly.
.param b2=0 b1=0 b0=0
.param first=60n hold=40n ramp=1n
.csparam first_level={first}
.csparam level_hold={hold}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
Vsupply   vdd       0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Ven       en        0    {vdd}
Vband2    band2     0    {b2*vdd}
Vband1    band1     0    {b1*vdd}
Vband0    band0     0    {b0*vdd}

* ------------------------------------------------------------------------------
* Control voltage through the loop filter's output impedance
* ------------------------------------------------------------------------------
* R3 and C3 of the loop filter, so vctrl sees its real source.
Vctrl     vctrl_src 0    pwl(0 0.4
+ {first}              0.4  {first+ramp}          0.8
+ {first+hold}         0.8  {first+hold+ramp}     1.2)
Rctrl     vctrl_src vctrl 4k
Cctrl     vctrl     0    0.15p

* ------------------------------------------------------------------------------
* Bias and its pump-side loads
* ------------------------------------------------------------------------------
Xbias     vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ring, both buffers and their next stages
* ------------------------------------------------------------------------------
Xring     vctrl band2 band1 band0 en 0 ring_p ring_n ib_ring vdd 0 ring
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd 0 cmos_buffer
Xload_fb  clk_fb    0    0    vdd_logic vdd_logic load_fb   sky130_fd_sc_hd__inv_4
Xload_out clk_post  0    0    vdd_logic vdd_logic load_post sky130_fd_sc_hd__inv_4
Cwfb      clk_fb    0    10f
Cwpost    clk_post  0    10f

* An unequal start keeps the ring off its balanced point.
.ic v(ring_p)={vdd} v(ring_n)={vdd-0.6}

.control
set num_threads=1
let cycles = 16
let settle = 15e-9
let levels = 3
let f_high = 0
let missing = 0

let stop = first_level + 2*level_hold
tran 10p $&stop 0 10p
let swing = v(ring_p) - v(ring_n)

* ------------------------------------------------------------------------------
* Mean period at each level
* ------------------------------------------------------------------------------
* Each window opens settle after the level's step and must close before the
* next step, because a failed or late measure would keep an old value.
let level = 0
while level < levels
  if level = 0
    let opens = first_level - level_hold + settle
  else
    let opens = first_level + (level - 1)*level_hold + settle
  end
  let closes = first_level + level*level_hold
  let control = 0.4 + 0.4*level
  let edge_first = -1
  let edge_last = -1
  meas tran edge_first when swing=0 rise=1 td=$&opens
  meas tran edge_last when swing=0 rise=$&cycles td=$&opens
  let found = edge_first gt opens and edge_last gt edge_first and edge_last lt closes
  if found
    let period = (edge_last - edge_first)/(cycles - 1)
    let f_mhz = 1e-6/period
    echo "ring vctrl $&control V: $&f_mhz MHz"
    if f_mhz gt f_high
      let f_high = f_mhz
    end
  else
    echo "ring vctrl $&control V: no $&cycles rising crossings between $&opens and $&closes s"
    let missing = missing + 1
  end
  let level = level + 1
end

if missing eq 0
  echo "f_high_mhz = $&f_high"
else
  echo "ring: $&missing of $&levels levels not measured, no f_high_mhz"
end
.endc
.end
