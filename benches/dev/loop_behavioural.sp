* loop_behavioural.sp -- behavioural loop, development bench only
*
* Ideal XSPICE detector and oscillator, a current-source pump and the
* reviewed filter. It sets the run length of the transistor loop bench and
* checks the measurement program; no row of the specification reads it.

.param vdd=1.8
.param icp=72u
.param kvco=500e6
.param center=0.8
.param first=0.38n
.param step_at={first+14.5*20n}

* ============================================================================
* Reference with a 1 ns phase step at cycle 15, aligned to the feedback edges
* ============================================================================
* The divider's first output edge comes at 0.5 ns, so the reference starts
* there and the loop starts in lock, as the transistor bench does.
Vearly  ref_early 0 PULSE(0 {vdd} {first} 250p 250p 9.75n 20n)
Vlate   ref_late  0 PULSE(0 {vdd} {first+1n} 250p 250p 9.75n 20n)
Bref    ref 0 V = time < step_at ? v(ref_early) : v(ref_late)

* ============================================================================
* Detector
* ============================================================================
Aref    [ref] [ref_d] sense
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Aone    one pullup
.model pullup d_pullup
Azero   zero pulldown
.model pulldown d_pulldown
Aup     one ref_d zero reset up up_n flop
Adn     one fb_d zero reset dn dn_n flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
Areset  [up dn] reset delayed_and
.model delayed_and d_and(rise_delay=300p fall_delay=20p)

* ============================================================================
* Pump and filter
* ============================================================================
Adrive  [up dn] [up_a dn_a] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
Bpump   0 cp_out I = icp * (v(up_a) - v(dn_a))
R1      cp_out c1_top 10k
C1      c1_top 0 56p
C2      cp_out 0 0.6p
R3      cp_out vctrl 4k
C3      vctrl 0 0.15p

* ============================================================================
* Oscillator and divider
* ============================================================================
Avco    vctrl osc_d vco
.model vco d_osc(cntl_array=[0 1.6] freq_array=[600e6 1400e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
Adiv    osc_d fb_d by20
.model by20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1p fall_delay=1p)
Aout    [fb_d osc_d] [fb clk_out] analog
.model analog dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)

.ic v(vctrl)=0.8 v(cp_out)=0.8 v(c1_top)=0.8
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1193n 0 20p
let xpll.fb = v(fb)
wrdata loop_behavioural.txt v(ref) v(fb) v(clk_out) v(vctrl)
.endc
.end
