pfd development testbench
* ------------------------------------------------------------------------------
* pfd_tb.sp -- pfd phase sweep, reset width and receiver skew
* ------------------------------------------------------------------------------

.include corner.spice
.include stdcells.spice
.include spice/pfd.spice

* fb runs slower than ref by a fixed step a cycle, so each cycle sees a new
* phase. The coarse copy sweeps -2 to 2 ns, the fine copy -80 to 80 ps.
.param period = 20n
.param coarse_step = 250p
.param fine_step   = 10p
.param warmup      = 2

* the slow ref edge crosses mid-supply about 0.5 ns later than the fb edge
.param fb_start    = 5.5n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Coarse sweep
* ------------------------------------------------------------------------------

Vref_coarse   ref_source_coarse 0 pulse(0 {vdd} 5n 1n 1n 9n {period})
Rref_coarse   ref_source_coarse ref_coarse 1k
Cwref_coarse  ref_coarse 0 100f  $ estimated wire load

Vfb_coarse    fb_drive_coarse 0 pulse({vdd} 0 {fb_start - (8 + warmup)*coarse_step} 100p 100p {(period + coarse_step)/2 - 100p} {period + coarse_step})
Xfb_coarse    fb_drive_coarse 0 0 vdd vdd fb_coarse sky130_fd_sc_hd__inv_2
Cwfb_coarse   fb_coarse 0 5f  $ estimated wire load

Xcoarse ref_coarse fb_coarse up_coarse upb_coarse dn_coarse dnb_coarse vdd 0 pfd

Cwup_coarse   up_coarse  0 10f  $ estimated switch gate load
Cwupb_coarse  upb_coarse 0 10f  $ estimated switch gate load
Cwdn_coarse   dn_coarse  0 10f  $ estimated switch gate load
Cwdnb_coarse  dnb_coarse 0 10f  $ estimated switch gate load

* ------------------------------------------------------------------------------
* Fine sweep
* ------------------------------------------------------------------------------

Vref_fine     ref_source_fine 0 pulse(0 {vdd} 5n 1n 1n 9n {period})
Rref_fine     ref_source_fine ref_fine 1k
Cwref_fine    ref_fine 0 100f  $ estimated wire load

Vfb_fine      fb_drive_fine 0 pulse({vdd} 0 {fb_start - (8 + warmup)*fine_step} 100p 100p {(period + fine_step)/2 - 100p} {period + fine_step})
Xfb_fine      fb_drive_fine 0 0 vdd vdd fb_fine sky130_fd_sc_hd__inv_2
Cwfb_fine     fb_fine 0 5f  $ estimated wire load

Xfine ref_fine fb_fine up_fine upb_fine dn_fine dnb_fine vdd 0 pfd

Cwup_fine     up_fine  0 10f  $ estimated switch gate load
Cwupb_fine    upb_fine 0 10f  $ estimated switch gate load
Cwdn_fine     dn_fine  0 10f  $ estimated switch gate load
Cwdnb_fine    dnb_fine 0 10f  $ estimated switch gate load

* Start both detectors idle and armed, since every latch is bistable at power-up
.ic v(up_coarse)=0 v(upb_coarse)={vdd} v(dn_coarse)=0 v(dnb_coarse)={vdd}
.ic v(xcoarse.up_arm)={vdd} v(xcoarse.dn_arm)={vdd}
.ic v(up_fine)=0 v(upb_fine)={vdd} v(dn_fine)=0 v(dnb_fine)={vdd}
.ic v(xfine.up_arm)={vdd} v(xfine.dn_arm)={vdd}

.option method=trap

* ------------------------------------------------------------------------------
* Phase sweeps
* ------------------------------------------------------------------------------

.control
set num_threads=1
let cycles = 17
let warmup = 2
let phase_all = vector(34)
let upw_all   = vector(34)
let dnw_all   = vector(34)
let up_set_skew   = vector(34)
let up_reset_skew = vector(34)
let dn_set_skew   = vector(34)
let dn_reset_skew = vector(34)
let recv_all  = vector(34)
let failures  = 0

tran 5p 390n 0 5p
let half = 0.5 * v(vdd)[0]

let run = 0
foreach copy coarse fine
  let k = 0
  while k < cycles
    let window = 5e-9 + (k + warmup) * 20e-9 - 3e-9
    let index = run * cycles + k
    let tref = -1
    let tfb = -1
    let tref_clean = -1
    let tfb_clean = -1
    let up_rise = -1
    let up_fall = -1
    let upb_fall = -1
    let upb_rise = -1
    let dn_rise = -1
    let dn_fall = -1
    let dnb_fall = -1
    let dnb_rise = -1
    meas tran tref       when v(ref_$copy)=$&half rise=1 td=$&window > /dev/null
    meas tran tfb        when v(fb_$copy)=$&half rise=1 td=$&window > /dev/null
    if run = 0
      meas tran tref_clean when v(xcoarse.ref_clean)=$&half rise=1 td=$&window > /dev/null
      meas tran tfb_clean  when v(xcoarse.fb_clean)=$&half rise=1 td=$&window > /dev/null
    else
      meas tran tref_clean when v(xfine.ref_clean)=$&half rise=1 td=$&window > /dev/null
      meas tran tfb_clean  when v(xfine.fb_clean)=$&half rise=1 td=$&window > /dev/null
    end
    meas tran up_rise    when v(up_$copy)=$&half rise=1 td=$&window > /dev/null
    meas tran up_fall    when v(up_$copy)=$&half fall=1 td=$&window > /dev/null
    meas tran upb_fall   when v(upb_$copy)=$&half fall=1 td=$&window > /dev/null
    meas tran upb_rise   when v(upb_$copy)=$&half rise=1 td=$&window > /dev/null
    meas tran dn_rise    when v(dn_$copy)=$&half rise=1 td=$&window > /dev/null
    meas tran dn_fall    when v(dn_$copy)=$&half fall=1 td=$&window > /dev/null
    meas tran dnb_fall   when v(dnb_$copy)=$&half fall=1 td=$&window > /dev/null
    meas tran dnb_rise   when v(dnb_$copy)=$&half rise=1 td=$&window > /dev/null
    if tref < 0 | tfb < 0 | tref_clean < 0 | tfb_clean < 0 | up_rise < 0 | up_fall < 0 | upb_fall < 0 | upb_rise < 0 | dn_rise < 0 | dn_fall < 0 | dnb_fall < 0 | dnb_rise < 0
      let failures = failures + 1
    end
    let phase_all[index] = tfb - tref
    let upw_all[index] = up_fall - up_rise
    let dnw_all[index] = dn_fall - dn_rise
    let up_set_skew[index]   = upb_fall - up_rise
    let up_reset_skew[index] = upb_rise - up_fall
    let dn_set_skew[index]   = dnb_fall - dn_rise
    let dn_reset_skew[index] = dnb_rise - dn_fall
    let recv_all[index] = (tref_clean - tref) - (tfb_clean - tfb)
    let k = k + 1
  end
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let phase_ps = phase_all * 1e12
let upw_ps   = upw_all * 1e12
let dnw_ps   = dnw_all * 1e12
let net_ps   = upw_ps - dnw_ps
let up_set_ps   = up_set_skew * 1e12
let up_reset_ps = up_reset_skew * 1e12
let dn_set_ps   = dn_set_skew * 1e12
let dn_reset_ps = dn_reset_skew * 1e12
let recv_ps  = recv_all * 1e12
print phase_ps upw_ps dnw_ps net_ps recv_ps
print up_set_ps up_reset_ps dn_set_ps dn_reset_ps

* straight line through the coarse sweep
let coarse_phase = phase_ps[0,16]
let coarse_net = net_ps[0,16]
let phase_dev = coarse_phase - mean(coarse_phase)
let net_dev = coarse_net - mean(coarse_net)
let slope = mean(phase_dev * net_dev) / mean(phase_dev * phase_dev)
let offset = mean(coarse_net) - slope * mean(coarse_phase)
let linearity = vecmax(abs(net_ps - offset - slope * phase_ps))

* gain through zero from the fine sweep
let fine_phase = phase_ps[17,33]
let fine_net = net_ps[17,33]
let fine_phase_dev = fine_phase - mean(fine_phase)
let fine_net_dev = fine_net - mean(fine_net)
let fine_slope = mean(fine_phase_dev * fine_net_dev) / mean(fine_phase_dev * fine_phase_dev)

* the shorter of up and dn lasts exactly the reset delay
let short_ps = 0.5 * (upw_ps + dnw_ps - abs(upw_ps - dnw_ps))
let reset_min = vecmin(short_ps)
let reset_max = vecmax(short_ps)
* reset width with both edges aligned, from the fine cycle nearest zero
let nearest = 1e9
let aligned = 0
let i = cycles
while i < 2 * cycles
  if abs(net_ps[i]) < nearest
    let nearest = abs(net_ps[i])
    let aligned = 0.5 * (upw_ps[i] + dnw_ps[i])
  end
  let i = i + 1
end
let receiver_mismatch = mean(recv_ps)
let up_set_worst   = vecmax(abs(up_set_ps))
let up_reset_worst = vecmax(abs(up_reset_ps))
let dn_set_worst   = vecmax(abs(dn_set_ps))
let dn_reset_worst = vecmax(abs(dn_reset_ps))

echo "measure_failures = $&failures"
echo "reset_width_aligned_ps = $&aligned"
echo "reset_width_min_ps = $&reset_min"
echo "reset_width_max_ps = $&reset_max"
echo "gain_slope = $&slope"
echo "gain_slope_near_zero = $&fine_slope"
echo "offset_ps = $&offset"
echo "linearity_error_ps = $&linearity"
echo "receiver_mismatch_ps = $&receiver_mismatch"
echo "up_set_skew_ps = $&up_set_worst"
echo "up_reset_skew_ps = $&up_reset_worst"
echo "dn_set_skew_ps = $&dn_set_worst"
echo "dn_reset_skew_ps = $&dn_reset_worst"
.endc
.end
