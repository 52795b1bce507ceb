# Crossings

The locked corners pair slow transistors with slow passives and fast with fast, and put the
low supply only with the slow ones. Before the corners count as closed, each block's shortest
bench runs once at the crossings that the specification's ranges also allow.

| Crossing | Process | VDD (V) | Temperature (C) | Poly R and MIM C |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 | -40 | typical |
| ff_hot_low_vdd | ff | 1.62 | 125 | typical |
| ff_hot_rc_high | ff | 1.98 | 125 | high |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ss_hot_rc_low | ss | 1.62 | 125 | low |

`make crossings` runs `signoff run benches/crossings.toml` into `build/crossings`. It is kept
out of `signoff/` and out of CI. Every leaf cell is its extracted netlist. Each row uses the
limit of the block's own row in `signoff/semlina.toml`, `signoff/cmfb_amp.toml` or the
specification.

Run X8: `make crossings` (`signoff run benches/crossings.toml --out build/crossings`) at
commit b6b0547, with C1 and C2 set on the pole pair's Q and every cell extracted, SIGNOFF
PASS, 11 of 11 rows met.

| Block (bench) | Figure | Limit | ss_cold_rc_typ | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low | Holds |
|---|---|---|---|---|---|---|---|---|
| cmfb_amp (cmfb_gain) | vcmc bandwidth (MHz) | >= 10 | 26.1 | **15.0** | 15.0 | 26.1 | 17.0 | yes |
| trim_dac (dacloop) | vshn loop phase margin, worst code (deg) | >= 55 | 71.1 | 66.1 | **65.7** | 71.1 | 68.4 | yes |
| bias_sf and the loops (supply) | common modes settled after the ramp (us) | <= 20 | **9.27** | 7.97 | 8.14 | 8.05 | 7.60 | yes |
| out_buf (supply) | output common mode (V) | >= 0.3 | 0.566 | **0.380** | 0.385 | 0.566 | 0.433 | yes |
| integrators (supply) | common mode against vcm (mV) | within +-50 | 7.7 | 9.4 | 9.9 | 7.9 | **20.8** | yes |
| bias_sf (startup) | reference 5 us after VDD passes 1.62 V (%) | within +-1 | -0.04 | -0.15 | **+0.17** | -0.02 | -0.14 | yes |
| bias_sf (startup) | reference held (uA) | 1.6 to 2.8 | 2.210 | 1.949 | 1.754 | **2.577** | 2.460 | yes |
| trim_dac and the cells (trimscan) | span down (%) | >= 25 | 28.4 | 28.2 | **28.1** | 28.4 | 28.7 | yes |
| | span up (%) | >= 25 | 26.6 | 26.4 | **26.2** | 26.3 | 27.5 | yes |
| | largest step (%) | <= 2 | 1.80 | 1.81 | 1.79 | 1.80 | **1.85** | yes |
| CM loops (cmloop) | phase margin, worst of codes 0, 16, 31 (deg) | >= 55 | 62.1 | 66.8 | 68.5 | **60.2** | 65.1 | yes |

Against X7, only the trimscan rows moved: the spans are 0.2 to 1.0 % smaller, as at the
locked corners (doc/notes/pair-q.md), and the steps smaller with them.

The table below is run X7, `make crossings` on the working tree over commit a515fb0 with the
current-sensing start-up and the earlier C1 and C2, every cell extracted, SIGNOFF PASS, 11 of
11 rows met.

| Block (bench) | Figure | Limit | ss_cold_rc_typ | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low | Holds |
|---|---|---|---|---|---|---|---|---|
| cmfb_amp (cmfb_gain) | vcmc bandwidth (MHz) | >= 10 | 26.1 | **15.0** | 15.0 | 26.1 | 17.0 | yes |
| trim_dac (dacloop) | vshn loop phase margin, worst code (deg) | >= 55 | 71.1 | 66.1 | **65.7** | 71.1 | 68.4 | yes |
| bias_sf and the loops (supply) | common modes settled after the ramp (us) | <= 20 | **9.27** | 7.97 | 8.14 | 8.05 | 7.60 | yes |
| out_buf (supply) | output common mode (V) | >= 0.3 | 0.566 | **0.380** | 0.385 | 0.566 | 0.433 | yes |
| integrators (supply) | common mode against vcm (mV) | within +-50 | 7.7 | 9.4 | 9.9 | 7.9 | **20.8** | yes |
| bias_sf (startup) | reference 5 us after VDD passes 1.62 V (%) | within +-1 | -0.04 | -0.15 | **+0.17** | -0.02 | -0.14 | yes |
| bias_sf (startup) | reference held (uA) | 1.6 to 2.8 | 2.210 | 1.949 | 1.754 | **2.577** | 2.460 | yes |
| trim_dac and the cells (trimscan) | span down (%) | >= 25 | 28.8 | 28.5 | **28.3** | 28.9 | 29.0 | yes |
| | span up (%) | >= 25 | 27.5 | 26.8 | **26.5** | 27.3 | 28.0 | yes |
| | largest step (%) | <= 2 | 1.85 | 1.83 | 1.82 | 1.85 | **1.88** | yes |
| CM loops (cmloop) | phase margin, worst of codes 0, 16, 31 (deg) | >= 55 | 62.1 | 66.8 | 68.5 | **60.2** | 65.1 | yes |

Run X6, the same at commit a515fb0 before the start-up was changed, missed two rows. The
reference came up on leakage alone at ff_hot_low_vdd, -6.83 % at the check
(doc/notes/ptat-startup.md, design review TR-8). And it held 2.577 uA at ss_cold_rc_low,
above the first window of the ref_current row (1.67 to 2.51 uA), which had left out the
poly's sheet corners; those cancel in the cells' Vb, and the row's window now takes them in.

The table below is run X5, on the core before the reference was shaped for temperature, with
bias_sf, trim_dac and out_buf as schematics.

Run X5: `signoff run benches/crossings.toml -j 6 --out build/crossings` at commit 3370ac4, on
the present core (gm_obccp, gm_dual and cmfb_amp extracted), SIGNOFF PASS, 9 of 9 rows met.

| Block (bench) | Figure | Limit | ss_cold_rc_typ | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low | Holds |
|---|---|---|---|---|---|---|---|---|
| cmfb_amp (cmfb_gain) | vcmc bandwidth (MHz) | >= 10 | 26.1 | **15.0** | 15.0 | 26.1 | 17.0 | yes |
| trim_dac (dacloop) | vshn loop phase margin, worst code (deg) | >= 55 | 75.0 | 71.1 | **70.8** | 75.0 | 72.5 | yes |
| bias_sf and the loops (supply) | common modes settled after the ramp (us) | <= 20 | 6.31 | 7.55 | **8.37** | 5.35 | 6.70 | yes |
| out_buf (supply) | output common mode (V) | >= 0.3 | 0.562 | **0.389** | 0.394 | 0.562 | 0.440 | yes |
| integrators (supply) | common mode against vcm (mV) | within +-50 | 6.1 | 23.7 | 24.4 | 6.5 | **32.4** | yes |
| trim_dac and the cells (trimscan) | span down (%) | >= 25 | 29.2 | **26.5** | 26.6 | 29.2 | 27.6 | yes |
| | span up (%) | >= 25 | 26.7 | 27.2 | 27.0 | **26.3** | 28.3 | yes |
| | largest step (%) | <= 2 | 1.84 | 1.85 | 1.83 | 1.84 | **1.92** | yes |
| CM loops (cmloop) | phase margin, worst of codes 0, 16, 31 (deg) | >= 55 | 60.2 | 67.8 | 69.2 | **58.2** | 66.3 | yes |

Run X3, the same at commit 22594b5 with the CMFB capacitors at 1.3 pF, missed
one row: loop X at ss_cold_rc_low read 53.98 deg at code 31, because the capacitors that set
its dominant pole are smallest at the low MIM corner. The capacitors went to 1.6 pF and the
crossing reads 58.24 deg (run X4, cmloop alone, then X5); C1 and C2 were set again
(doc/notes/cmfb-phase-margin.md). So no case was added to `signoff/semlina.toml` and none is
pending. The cutoff, HD3 and noise benches were not run at the crossings, for the reason
given under X2.

The table below is run X2 on the earlier four-cell core.

Run X2: `signoff run benches/crossings.toml -j 2 --out build/crossings` at commit a3a8efc
(trim DAC pedestal 40), SIGNOFF PASS, 9 of 9 rows met. Run X1, at commit b1c9789 with a
pedestal of 38, also met all nine; its figures differ only in the trim rows (spans about 0.6 %
larger, steps 0.07 % larger).

| Block (bench) | Figure | Limit | ss_cold_rc_typ | ff_hot_low_vdd | ff_hot_rc_high | ss_cold_rc_low | ss_hot_rc_low | Holds |
|---|---|---|---|---|---|---|---|---|
| cmfb_amp (cmfb_gain) | vcmc bandwidth (MHz) | >= 10 | 19.7 | **12.8** | 12.8 | 19.7 | 13.6 | yes |
| trim_dac (dacloop) | vshn loop phase margin, worst code (deg) | >= 55 | 72.3 | 68.2 | **67.8** | 72.3 | 69.6 | yes |
| bias_sf and the loops (supply) | common modes settled after the ramp (us) | <= 20 | 2.09 | 2.54 | **3.07** | 1.63 | 2.27 | yes |
| out_buf (supply) | output common mode (V) | >= 0.3 | 0.547 | **0.401** | 0.408 | 0.547 | 0.434 | yes |
| integrators (supply) | common mode against vcm (mV) | within +-50 | -9.1 | 35.9 | **38.8** | -8.9 | 26.6 | yes |
| trim_dac and gm_obccp (trimscan) | span down (%) | >= 25 | 29.7 | **26.6** | 26.7 | 29.6 | 27.8 | yes |
| | span up (%) | >= 25 | 27.0 | **26.5** | 26.5 | 26.5 | 27.5 | yes |
| | largest step (%) | <= 2 | **1.87** | 1.78 | 1.78 | 1.86 | 1.85 | yes |
| CM loops (cmloop) | phase margin, worst of codes 0, 16, 31 (deg) | >= 55 | 61.2 | 62.7 | 64.3 | **59.0** | 63.3 | yes |

Every block works at every crossing, so no case was added to `signoff/semlina.toml` and none
is listed as pending. The thinnest margin is the integrators' common mode at ff, 1.98 V and
125 C with slow passives (38.8 mV of 50), where vcm itself is lowest. The cutoff, HD3 and
noise benches were not run at the crossings, because each needs the trim search first and
is the longest bench of its block.
