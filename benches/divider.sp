* divider -- feedback_divider counts for N = 10 to 20 on the replayed ring clock
* ------------------------------------------------------------------------------
* divider.sp -- feedback_divider count check on the replayed ring clock
* ------------------------------------------------------------------------------
* Run by scuclk_divider (src/main/divider_bench.cpp) once at the ring's
* fastest setting (band 0, vctrl 1.2 V) and once at its slowest (band 7,
* vctrl 0.4 V), the two side by side. It includes the corner's models, the
* blocks and the kit's cells, and writes the run settings below with the
* clock sources. The clock is a bench stimulus: one settled period of the
* outputs of the extracted ring alone on its own bias (transistors) at the
* same setting, replayed as sums of sines 5% faster at the fastest setting
* and 5% slower at the slowest. It drives both cmos_buffer through 100 ohm,
* so the buffers see the ring's own swing and edges. The ring itself is not
* in this deck; the loop bench runs it with both dividers.
* Trap integration is damped (xmu 0.4, where 0.5 is the plain rule), and the
* step is held to a thirtieth of the clock period and to 45 ps. Undamped
* ringing over steps near 170 ps lifted a discharged TSPC node by 1 V in one
* step and dropped counts (failures 10.13). With the replayed clock, a
* thirtieth of the period still miscounted 8 of 11 values at the slowest
* setting at ffp (162 ps) and a twentieth 7 at tt (188 ps), and a ninetieth
* (45 ps) counted every value at ffp.
* KLU solves the same equations as the default sparse solver, faster, and
* only the nodes that the checks read are kept.
.option method=trap xmu=0.4 klu
.save v(clk_fb) v(clk_post) v(fb_a) v(fb_b)
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Run settings, written by scuclk_divider
* ------------------------------------------------------------------------------
.param period=1n
.csparam clock_period={period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vbias     vdd_bias  0    {vdd}
Vbuf      vdd_buf   0    {vdd}
Vdut      vdd_dut   0    {vdd}
Vlogic    vdd_logic 0    {vdd}

* ------------------------------------------------------------------------------
* Bias, with the pump's and the ring's inputs as loads
* ------------------------------------------------------------------------------
Xbias     vdd_bias  0    vdd_bias ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDring    ib_ring   ib_ring vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Replayed ring outputs and both buffers, wired as in the top level
* ------------------------------------------------------------------------------
* 100 ohm is well under the ring's own output resistance, so the buffers'
* inputs follow the replayed outputs within a few ps. The second divider on
* the output buffer stands in for the post-divider's input stage and halves
* the run, so N = 10 to 15 runs on the feedback side and N = 16 to 20 on the
* output side.
Rclkp     clock_p   ring_p   100
Rclkn     clock_n   ring_n   100
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd_buf 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd_buf 0 cmos_buffer
Cwrp      ring_p    0    4f
Cwrn      ring_n    0    4f
Cwcf      clk_fb    0    5f
Cwcp      clk_post  0    5f

* ------------------------------------------------------------------------------
* Divide ratios from the register
* ------------------------------------------------------------------------------
* Edges of 100 ps through 1 kohm. Each change flips one bit, so the output
* period under way when it lands counts the old or the new N, and the next
* period is the first that is checked. A value holds for its longest possible
* period under way, its own period and two clock periods for the fb delay.
* From the operating point the first two output periods are start-up (3.7
* and 10 clock periods for N = 18 at tt), so each first value holds three of
* its periods and two clock periods, and its third period is checked.
* Divider a runs 10, 11, 15, 14, 12, 13 from 0, 32, 56, 88, 119 and 147
* clock periods, divider b 18, 19, 17, 16, 20 from 0, 56, 96, 134 and 169.
Van4 an4_src 0 0
Van3 an3_src 0 {vdd}
Van2 an2_src 0 pwl(0 0 {period*56} 0 {period*56+100p} {vdd})
Van1 an1_src 0 pwl(0 {vdd} {period*119} {vdd} {period*119+100p} 0)
Van0 an0_src 0 pwl(0 0 {period*32} 0 {period*32+100p} {vdd}
+ {period*88} {vdd} {period*88+100p} 0 {period*147} 0 {period*147+100p} {vdd})
Vbn4 bn4_src 0 {vdd}
Vbn3 bn3_src 0 0
Vbn2 bn2_src 0 pwl(0 0 {period*169} 0 {period*169+100p} {vdd})
Vbn1 bn1_src 0 pwl(0 {vdd} {period*96} {vdd} {period*96+100p} 0)
Vbn0 bn0_src 0 pwl(0 0 {period*56} 0 {period*56+100p} {vdd}
+ {period*134} {vdd} {period*134+100p} 0)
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
compose n_values values 10 11 15 14 12 13 18 19 17 16 20
compose n_starts values 0 32 56 88 119 147 0 56 96 134 169
compose n_ends values 32 56 88 119 147 175 56 96 134 169 211
compose n_skips values 1 0 0 0 0 0 1 0 0 0 0

let tstep = min(clock_period/30, 45e-12)
let stop = clock_period*212
tran $&tstep $&stop

* clock period over 100 cycles, which must be the replayed one
let run_period = -1
let settle = 2*clock_period
meas tran run_period trig v(clk_fb) val=$&threshold td=$&settle rise=1 targ v(clk_fb) val=$&threshold td=$&settle rise=101
let run_period = run_period/100
let clock_mhz = 1e-6/run_period

* The output period that starts at the first fb edge after a change, or at
* the second after the start, is checked: the Nth rising clock edge after that edge must come before the
* second fb edge and the next clock edge after it, and the second fb edge
* must come before the next change, so that no change reaches the period.
let k = 0
while k < 11
  let n = n_values[k]
  let n_next = n + 1
  let rise1 = 1 + n_skips[k]
  let rise2 = 2 + n_skips[k]
  let window = clock_period*n_starts[k]
  let change = clock_period*n_ends[k]
  let edge1 = -1
  let edge2 = -1
  let clock_n = -1
  let clock_next = -1
  if k < 6
    meas tran edge1 when v(fb_a)=$&threshold rise=$&rise1 td=$&window
    meas tran edge2 when v(fb_a)=$&threshold rise=$&rise2 td=$&window
    if edge1 > 0
      meas tran clock_n when v(clk_fb)=$&threshold rise=$&n td=$&edge1
      meas tran clock_next when v(clk_fb)=$&threshold rise=$&n_next td=$&edge1
    end
  else
    meas tran edge1 when v(fb_b)=$&threshold rise=$&rise1 td=$&window
    meas tran edge2 when v(fb_b)=$&threshold rise=$&rise2 td=$&window
    if edge1 > 0
      meas tran clock_n when v(clk_post)=$&threshold rise=$&n td=$&edge1
      meas tran clock_next when v(clk_post)=$&threshold rise=$&n_next td=$&edge1
    end
  end
  let checks = checks + 1
  let right = 0
  if edge1 > 0 and edge2 > 0 and clock_n > 0 and clock_next > 0
    if clock_n < edge2 and edge2 < clock_next and edge2 < change
      let right = 1
    end
  end
  if right = 0
    let miscounts = miscounts + 1
    let count = (edge2 - edge1)/run_period
    echo "miscount: N=$&n, fb edges $&edge1 and $&edge2, about $&count clock periods apart, next change at $&change"
  end
  let k = k + 1
end
echo "clock_mhz = $&clock_mhz"
echo "checks = $&checks"
echo "miscounts = $&miscounts"
.endc
.end
