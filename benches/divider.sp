* divider -- feedback_divider counts on the ring clock, one part of N = 10 to 20
* ------------------------------------------------------------------------------
* divider.sp -- feedback_divider count check with the ring as its clock
* ------------------------------------------------------------------------------
* Run by scuclk_divider (src/main/divider_bench.cpp) at the ring's fastest
* setting (band 0, vctrl 1.2 V) and at its slowest (band 7, vctrl 0.4 V), in
* two parts each, the four side by side. It includes the corner's models, the
* blocks and the kit's cells, and writes the run settings below, with span
* from the clock period of a run of the ring alone on its own bias
* (transistors) at the same setting.
* Trap integration is damped (xmu 0.4, where 0.5 is the plain rule). At the
* slowest setting the step limit is near 170 ps, and undamped ringing there
* lifted a discharged TSPC node by 1 V in one step and dropped counts
* (failures 10.13). The damped deck's clock runs 3.6 to 5.5% faster than the
* ring alone, which the span allows.
.option method=trap xmu=0.4
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Run settings, written by scuclk_divider
* ------------------------------------------------------------------------------
* Each divider steps through three values of N, na1 to na3 or nb1 to nb3,
* and holds each for four of its output periods. start is where N first
* changes, and span is four clock periods of the ring alone stretched by 5%,
* so a value N lasts N spans. The values here are the first part.
.param vc=1.2 b2=0 b1=0 b0=0 span=2n na1=20 na2=15 na3=10 nb1=19 nb2=14 nb3=12
.param start=40n
.csparam clock_span={span}
.csparam na1={na1}
.csparam na2={na2}
.csparam na3={na3}
.csparam nb1={nb1}
.csparam nb2={nb2}
.csparam nb3={nb3}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ring and buffers ramp at every run so the ring starts afresh. The bias
* has its own steady supply and is settled from the operating point. With the
* ring balanced in the operating point instead, the operating point of this
* deck failed at ss, 125 C (gmin and source stepping both failed), so the
* ramp stays, and span carries a margin for the ramped ring's speed.
Vbias     vdd_bias  0    {vdd}
Vring     vdd_ring  0    pwl(0 0 1n {vdd})
Vdut      vdd_dut   0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Vctrl     vctrl     0    {vc}
Vband2    band2     0    {b2*vdd}
Vband1    band1     0    {b1*vdd}
Vband0    band0     0    {b0*vdd}

* ------------------------------------------------------------------------------
* Bias and its pump-side loads
* ------------------------------------------------------------------------------
Xbias     vdd_bias  0    vdd_bias ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ring and both buffers, wired as in the top level
* ------------------------------------------------------------------------------
* The second divider on the output buffer stands in for the post-divider's
* input stage and halves the run.
Xring     vctrl band2 band1 band0 vdd_ring ring_p ring_n ib_ring vdd_ring 0 ring
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd_ring 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd_ring 0 cmos_buffer
Cwrp      ring_p    0    4f
Cwrn      ring_n    0    4f
Cwcf      clk_fb    0    5f
Cwcp      clk_post  0    5f

* ------------------------------------------------------------------------------
* Divide ratios from the register
* ------------------------------------------------------------------------------
* Edges of 100 ps through 1 kohm, at start + span*n1 and start +
* span*(n1 + n2).
.func bitof(n, j) {floor(n/pwr(2, j) + 0.01) - 2*floor(n/pwr(2, j + 1) + 0.01)}
Van4 an4_src 0 pwl(0 {vdd*bitof(na1, 4)} {start+span*na1} {vdd*bitof(na1, 4)} {start+span*na1+100p} {vdd*bitof(na2, 4)}
+ {start+span*(na1+na2)} {vdd*bitof(na2, 4)} {start+span*(na1+na2)+100p} {vdd*bitof(na3, 4)})
Van3 an3_src 0 pwl(0 {vdd*bitof(na1, 3)} {start+span*na1} {vdd*bitof(na1, 3)} {start+span*na1+100p} {vdd*bitof(na2, 3)}
+ {start+span*(na1+na2)} {vdd*bitof(na2, 3)} {start+span*(na1+na2)+100p} {vdd*bitof(na3, 3)})
Van2 an2_src 0 pwl(0 {vdd*bitof(na1, 2)} {start+span*na1} {vdd*bitof(na1, 2)} {start+span*na1+100p} {vdd*bitof(na2, 2)}
+ {start+span*(na1+na2)} {vdd*bitof(na2, 2)} {start+span*(na1+na2)+100p} {vdd*bitof(na3, 2)})
Van1 an1_src 0 pwl(0 {vdd*bitof(na1, 1)} {start+span*na1} {vdd*bitof(na1, 1)} {start+span*na1+100p} {vdd*bitof(na2, 1)}
+ {start+span*(na1+na2)} {vdd*bitof(na2, 1)} {start+span*(na1+na2)+100p} {vdd*bitof(na3, 1)})
Van0 an0_src 0 pwl(0 {vdd*bitof(na1, 0)} {start+span*na1} {vdd*bitof(na1, 0)} {start+span*na1+100p} {vdd*bitof(na2, 0)}
+ {start+span*(na1+na2)} {vdd*bitof(na2, 0)} {start+span*(na1+na2)+100p} {vdd*bitof(na3, 0)})
Vbn4 bn4_src 0 pwl(0 {vdd*bitof(nb1, 4)} {start+span*nb1} {vdd*bitof(nb1, 4)} {start+span*nb1+100p} {vdd*bitof(nb2, 4)}
+ {start+span*(nb1+nb2)} {vdd*bitof(nb2, 4)} {start+span*(nb1+nb2)+100p} {vdd*bitof(nb3, 4)})
Vbn3 bn3_src 0 pwl(0 {vdd*bitof(nb1, 3)} {start+span*nb1} {vdd*bitof(nb1, 3)} {start+span*nb1+100p} {vdd*bitof(nb2, 3)}
+ {start+span*(nb1+nb2)} {vdd*bitof(nb2, 3)} {start+span*(nb1+nb2)+100p} {vdd*bitof(nb3, 3)})
Vbn2 bn2_src 0 pwl(0 {vdd*bitof(nb1, 2)} {start+span*nb1} {vdd*bitof(nb1, 2)} {start+span*nb1+100p} {vdd*bitof(nb2, 2)}
+ {start+span*(nb1+nb2)} {vdd*bitof(nb2, 2)} {start+span*(nb1+nb2)+100p} {vdd*bitof(nb3, 2)})
Vbn1 bn1_src 0 pwl(0 {vdd*bitof(nb1, 1)} {start+span*nb1} {vdd*bitof(nb1, 1)} {start+span*nb1+100p} {vdd*bitof(nb2, 1)}
+ {start+span*(nb1+nb2)} {vdd*bitof(nb2, 1)} {start+span*(nb1+nb2)+100p} {vdd*bitof(nb3, 1)})
Vbn0 bn0_src 0 pwl(0 {vdd*bitof(nb1, 0)} {start+span*nb1} {vdd*bitof(nb1, 0)} {start+span*nb1+100p} {vdd*bitof(nb2, 0)}
+ {start+span*(nb1+nb2)} {vdd*bitof(nb2, 0)} {start+span*(nb1+nb2)+100p} {vdd*bitof(nb3, 0)})
Ran4 an4_src an4 1k
Ran3 an3_src an3 1k
Ran2 an2_src an2 1k
Ran1 an1_src an1 1k
Ran0 an0_src an0 1k
Rbn4 bn4_src bn4 1k
Rbn3 bn3_src bn3 1k
Rbn2 bn2_src bn2 1k
Rbn1 bn1_src bn1 1k
Rbn0 bn0_src bn0 1k

* ------------------------------------------------------------------------------
* Dividers and the detector's fb input
* ------------------------------------------------------------------------------
Xdiv_a    clk_fb an4 an3 an2 an1 an0 fb_a vdd_dut 0 feedback_divider
Cwfb_a    fb_a      0    5f
Xpfd_a    fb_a      0    0    vdd_logic vdd_logic load_a sky130_fd_sc_hd__inv_2
Xdiv_b    clk_post bn4 bn3 bn2 bn1 bn0 fb_b vdd_dut 0 feedback_divider
Cwfb_b    fb_b      0    5f
Xpfd_b    fb_b      0    0    vdd_logic vdd_logic load_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
let threshold = vsupply/2
let miscounts = 0
let checks = 0
let n_values = vector(6)
let n_starts = vector(6)
let n_values[0] = na1
let n_values[1] = na2
let n_values[2] = na3
let n_values[3] = nb1
let n_values[4] = nb2
let n_values[5] = nb3
let n_starts[0] = 0
let n_starts[1] = na1
let n_starts[2] = na1 + na2
let n_starts[3] = 0
let n_starts[4] = nb1
let n_starts[5] = nb1 + nb2
let longest = na1 + na2 + na3
if nb1 + nb2 + nb3 > longest
  let longest = nb1 + nb2 + nb3
end

* The run ends ten clock periods after the last N has held its four spans.
let clock_period = clock_span/4
let tstep = clock_period/30
let stop = 40e-9 + longest*clock_span + 10*clock_period + tstep/2
tran $&tstep $&stop

* clock period over 200 cycles of the run; the command refuses a run whose
* clock is slower than span allows for
let run_period = -1
meas tran run_period trig v(clk_fb) val=$&threshold td=30n rise=1 targ v(clk_fb) val=$&threshold td=30n rise=201
let run_period = run_period/200
let clock_mhz = 1e-6/run_period

* Each N holds four output periods. The first two carry the change, and
* the whole period after them is checked: the Nth rising clock edge after
* its first fb edge must come before its second, and the next clock edge
* after it. Clock edges are counted, since the ring's period moves by about
* 1% from cycle to cycle at the slowest setting and drifts after the ramp.
let k = 0
while k < 6
  let n = n_values[k]
  let n_next = n + 1
  let window = 40e-9 + clock_span*n_starts[k] + 2*n*clock_period
  let edge1 = -1
  let edge2 = -1
  let clock_n = -1
  let clock_next = -1
  if k < 3
    meas tran edge1 when v(fb_a)=$&threshold rise=1 td=$&window
    meas tran edge2 when v(fb_a)=$&threshold rise=2 td=$&window
    if edge1 > 0
      meas tran clock_n when v(clk_fb)=$&threshold rise=$&n td=$&edge1
      meas tran clock_next when v(clk_fb)=$&threshold rise=$&n_next td=$&edge1
    end
  else
    meas tran edge1 when v(fb_b)=$&threshold rise=1 td=$&window
    meas tran edge2 when v(fb_b)=$&threshold rise=2 td=$&window
    if edge1 > 0
      meas tran clock_n when v(clk_post)=$&threshold rise=$&n td=$&edge1
      meas tran clock_next when v(clk_post)=$&threshold rise=$&n_next td=$&edge1
    end
  end
  let checks = checks + 1
  let right = 0
  if edge1 > 0 and edge2 > 0 and clock_n > 0 and clock_next > 0
    if clock_n < edge2 and edge2 < clock_next
      let right = 1
    end
  end
  if right = 0
    let miscounts = miscounts + 1
    let count = (edge2 - edge1)/run_period
    echo "miscount: N=$&n, fb edges $&edge1 and $&edge2, about $&count mean clock periods apart"
  end
  let k = k + 1
end
echo "clock_mhz = $&clock_mhz"
echo "checks = $&checks"
echo "miscounts = $&miscounts"
.endc
.end
