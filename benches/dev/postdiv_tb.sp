* postdiv_tb.sp -- post_divider select changes, narrowest output phase

* ------------------------------------------------------------------------------
* Models and cells
* ------------------------------------------------------------------------------
.include corner.spice
.include stdcells.spice
.include spice/post_divider.spice
.option method=trap
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies and 1 GHz clock
* ------------------------------------------------------------------------------
Vdd       vdd       0    {vdd}
Vdut      vdut      0    {vdd}
Vtree     vtree     0    {vdd}
* 80 ps edges through 100 ohm into a kit inverter, as from the cmos_buffer
Vsource   source    0    pulse(0 {vdd} 0 80p 80p 420p 1n)
Rsource   source    drive 100
Xdrive    drive     0    0    vdd  vdd  clk  sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* One-hot select sequence 1, 2, 4, 1, 4, 2, 1
* ------------------------------------------------------------------------------
* Changes every 25 ns: simultaneous, overlapping by 150 ps, or with a 150 ps gap.
Vsel1     sel1_src  0    pwl(0 {vdd} 25n {vdd} 25.1n 0 74.85n 0 74.95n {vdd}
+                            100n {vdd} 100.1n 0 150.15n 0 150.25n {vdd})
Vsel2     sel2_src  0    pwl(0 0 25n 0 25.1n {vdd} 50.15n {vdd} 50.25n 0
+                            125n 0 125.1n {vdd} 150n {vdd} 150.1n 0)
Vsel4     sel4_src  0    pwl(0 0 49.9n 0 50n {vdd} 75n {vdd} 75.1n 0
+                            100n 0 100.1n {vdd} 125.15n {vdd} 125.25n 0)
Rsel1     sel1_src  sel1 1k
Rsel2     sel2_src  sel2 1k
Rsel4     sel4_src  sel4 1k

* ------------------------------------------------------------------------------
* Post-divider and clock-tree load
* ------------------------------------------------------------------------------
Xdut      clk sel1 sel2 sel4 clk_out vdut 0 post_divider
Xtree0    clk_out   0    0    vtree vtree tree0 sky130_fd_sc_hd__clkbuf_16
Xtree1    clk_out   0    0    vtree vtree tree1 sky130_fd_sc_hd__clkbuf_16
Xtree2    clk_out   0    0    vtree vtree tree2 sky130_fd_sc_hd__clkbuf_16
Xtree3    clk_out   0    0    vtree vtree tree3 sky130_fd_sc_hd__clkbuf_16
Cwtree    clk_out   0    50f

.control
set num_threads=1
let period = 1e-9
let width = period/2 - 80e-12
let narrowest = 1
let runts = 0
let missing = 0
* the clock is slid against the fixed select changes
foreach delay 0 0.17e-9 0.33e-9 0.5e-9 0.67e-9 0.83e-9
  alter @vsource[pulse] = [ 0 $&vsupply $delay 80p 80p $&width $&period ]
  tran 20p 175n
  if $delay = 0
    meas tran idut avg i(vdut) from=10n to=24n
    let current_ua = -idut*1e6
    echo "div1_current_ua = $&current_ua"
  end
  * crossings at mid supply, then at 20% and 80% over the same edges to catch
  * pulses that stop short of either level
  foreach fraction 0.5 0.2 0.8
    let threshold = $fraction*vsupply
    if $fraction = 0.5
      let previous = 5e-9
      let stop = 170e-9
    else
      let previous = first - 200e-12
      let stop = last + 200e-12
    end
    let count = 0
    let found = 1
    while found > 0
      let crossing = -1
      let start = previous + 2e-12
      meas tran crossing when v(clk_out)=$&threshold td=$&start cross=1
      if crossing < 0 or crossing > stop
        let found = 0
      else
        if $fraction = 0.5
          if count = 0
            let first = crossing
          else
            let phase = (crossing - previous)/(period/2)
            if phase < narrowest
              let narrowest = phase
            end
          end
          let last = crossing
        end
        let previous = crossing
        let count = count + 1
      end
    end
    if $fraction = 0.5
      let reference = count
    else
      let runts = runts + abs(count - reference)
    end
  end
  echo "delay $delay: $&reference crossings"
  * 20 ns at divide by 1 and 4 at the end of the sequence should give at least 25
  if reference < 25
    let missing = missing + 1
  end
  destroy all
end
echo "runts = $&runts"
echo "stalled_runs = $&missing"
echo "min_pulse_ratio = $&narrowest"
.endc
.end
