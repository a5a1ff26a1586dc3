#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py -- README and datasheet row tables from a sign-off run
# ------------------------------------------------------------------------------
# usage: results_table.py SPEC_FOLDER (build/signoff/scuclk/spec of a run)
# Prints the README's Markdown table, then the datasheet's list-table rows,
# with the worst figure over each corner's runs ("no value" where none).
import glob
import os
import re
import sys

if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
    sys.exit("usage: results_table.py SPEC_FOLDER")
root = sys.argv[1]
def fig(bench, corner_glob, name):
    vals = []
    for d in sorted(glob.glob(f'{root}/{bench}/{corner_glob}')):
        log = d + ('/command.log' if os.path.exists(d + '/command.log') else '/run.log')
        if not os.path.exists(log): continue
        m = re.findall(r'^\s*' + re.escape(name) + r'\s*=\s*([-+0-9.eE]+)', open(log, errors='replace').read(), re.M)
        if m: vals.append(float(m[-1]))
    return vals
def fmt(v, nd):
    return '—' if v is None else f'{v:.{nd}f}'
rows = [
 # name, limit, bench, figure, worst(min/max), decimals, corners, source
 ('tuning_low','≤ 500 MHz','osc','f_low_mhz',max,1,'tsf','transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C)'),
 ('tuning_high','≥ 1000 MHz','osc','f_high_mhz',min,1,'tsf','transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C)'),
 ('band_overlap','≥ 10 %','osc','overlap_pct',min,2,'tsf','transistors (extracted ring, bias, buffers), bench osc (worse of -40 and 125 °C)'),
 ('bandwidth_low','≥ 2.0 MHz','model','bw_min_mhz',min,2,'tsf','model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model'),
 ('bandwidth_high','≤ 4.0 MHz','model','bw_max_mhz',max,2,'tsf','model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model'),
 ('phase_margin','≥ 55 deg','model','pm_min_deg',min,2,'tsf','model fitted to transistor block runs (extracted ring, detector, pump, filter), bench model'),
 ('jitter','≤ 15 ps','model','jitter_ps',max,2,'tsf','model, estimate from the impulse sensitivity function and .noise (extracted ring, detector, pump, filter), bench model'),
 ('lock_time','≤ 30 us','model','lock_time_us',max,2,'tsf','model, bench model'),
 ('lock_hold','≤ 0','model','lock_drops',max,0,'tsf','model, bench model'),
 ('ripple_jitter','≤ 25 ps','model','ripple_dj_ps',max,1,'tsf','model, bench model (stretch)'),
 ('lock_typical','≤ 200 ps','loop','lock_error_ps',max,2,'t','settling run (extracted detector, pump, filter, bias; XSPICE ring and dividers), bench loop'),
 ('lock','≤ 200 ps','loop','lock_error_ps',max,2,'tsf','settling run, bench loop'),
 ('reference_spur','≤ -32 dBc','loop','spur_dbc',max,2,'tsf','settling run, bench loop'),
 ('static_phase_error','≤ 120 ps','loop','spe_ps',max,2,'tsf','settling run, bench loop'),
 ('power','≤ 14 mW','loop','power_mw',max,2,'t','ten cycles of the whole loop on transistors (extracted ring, bias, buffers, detector, pump, filter; schematic dividers), bench loop'),
 ('model_agreement','≤ 20 %','loop','step_error_pct',max,2,'tsf','settling run against model, bench loop'),
 ('static_phase_error_mismatch','≤ 120 ps','pump','spe_ps',max,2,'t','transistors (extracted detector, pump, filter, bias), bench pump (worst of 30 samples)'),
 ('divider_range','≤ 0','divider','miscounts',max,0,'tsf','transistors (dividers and buffers on a clock replayed from the extracted ring alone), bench divider (both temperature ends)'),
 ('no_runt','≥ 0.8','postdiv','min_pulse_ratio',min,3,'tsf','transistors (post-divider and buffer on a 1 GHz clock replayed from the extracted ring alone), bench postdiv'),
 ('logic_bench','≤ 0','logic','failures',max,0,'t','RTL, bench logic'),
 ('logic_reset','≤ 0','logic','unknown_outputs',max,0,'t','RTL, bench logic'),
 ('park_settle','≤ 2 mV','park','park_settle_mv',max,3,'tsf','transistors (extracted pump, filter, bias), bench park'),
 ('start_gate','≤ 100 µV','start','gate_error_uv',max,3,'tsf','transistors (extracted ring, bias, buffers), bench start (worse of -40 and 125 °C)'),
 ('start_window','≤ 0.15 %','start','window_error_pct',max,4,'tsf','transistors (extracted ring, bias, buffers), bench start (worse of -40 and 125 °C)'),
 ('route_violations','≤ 0','flow','drc_violations',max,0,'t','routed controller (OpenROAD flow, slow and fast Liberty), bench flow'),
 ('slack_slow','≥ 0 ns','flow','slack_slow_ns',min,3,'t','routed controller, ss_100C_1v60 with 5% derate, bench flow'),
 ('slack_fast','≥ 0 ns','flow','slack_fast_ns',min,3,'t','routed controller, ff_n40C_1v95 with 5% derate, bench flow'),
]
cmap={'t':'tt','s':'ss','f':'ff'}
md=[]; rst=[]
for name,limit,bench,f,worst,nd,corners,src in rows:
    cells=[]
    for c in 'tsf':
        if c not in corners: cells.append('—'); continue
        g = cmap[c] + ('_temp_*' if bench in ('osc','divider','start') else ('_sample_*' if bench=='pump' else ''))
        v = fig(bench, g, f)
        cells.append(fmt(worst(v), nd) if v else 'no value')
    md.append(f'| {name} | {limit} | ' + ' | '.join(cells) + f' | {src} |')
    rst.append(f'   * - {name}\n     - {limit}\n' + ''.join(f'     - {c}\n' for c in cells) + f'     - {src}')
print('\n'.join(md)); print(); print('\n'.join(rst))
