# navband_micromixer

navband_micromixer is a double-balanced downconversion mixer for a 5 GHz wireless LAN receiver on IHP SG13G2. It converts 4.9 to 5.9 GHz RF to a 150 MHz IF with a low-side LO of 4.75 to 5.75 GHz, from a 3.0 to 3.6 V supply over -40 to 105 C. The input is a Gilbert micromixer stage: a common-base device and a diode-loaded common-emitter mirror split the single-ended RF into two antiphase class-AB currents and present a resistive 50 ohm match without a balun. A gain-range pin selects a high-gain range or a low-gain, high-linearity range.

The circuit is hand-written SPICE on the kit's npn13G2, sg13_hv MOS, rsil, rppd, rhigh and cap_cmim devices. All five blocks are drawn from the kit's device cells by one KLayout script each. The benches of the mixer simulate the input stage, the quad and the IF buffer from their extracted netlists, and the LO buffer and the bias block from their schematics with the drawn wiring of their port nets beside them, because their extractions made each transient several times slower (signoff/pending).

```
                vcc_on                     vcc_on               vcc_on
                  |                          |                    |
 lo_p, lo_n ->[ LO buffer ]--0.5 pF--> quad bases       [ rsil loads + range shunts ]
                  ^ (5 kohm to vb_quad)                       |            |
                  |                                      [ switching quad ]-----> if_q_p, if_q_n
 iref ----->[ bias block ]--vb_lo, vb_quad                    ^            ^             |
 lowgain -->[ sense, header ]--vb_cb------+           branch_a |            | branch_b [ IF buffer ]--> if_p, if_n
 vcc ------>[ vcc -> vcc_on ]             +-->[ input stage: common base | mirror + cascode ]
                  +-- lowgain to quad range switches                 ^
 rf --------------------------------------------------------- 8 pF DC block
```

The emitter resistors of the input stage are rppd, whose flat temperature coefficient holds the match when hot, and the loads are rsil. 0.3 pF across the IF nodes in the IF buffer, with the quad's 0.2 pF, puts a pole near 270 MHz that moves with the rsil loads, so the high-range gain tracks resistor corner and temperature and the low range's sum product is filtered. A limiting preamplifier in the LO buffer holds the drive at the quad within a few percent from -8 to 0 dBm of LO. The LO pair's tail current is set by a vbe across a resistor that is partly rsil, so the LO amplitude at the quad stays within 0.27 to 0.32 V peak differential over the corners and crossings, and keeps 0.29 V at slow_cold and 5.75 GHz with 20 fF more on each quad LO pin and 30 fF more on each LO collector (runs/lo_route.csv). Each IF follower has its own cascode to vcc, so it sees only the load drop. The LO buffer's tails return through a switch driven by lo_enable, which the top level ties to the core supply, so the LO stops with the core. iref absent is a standby state: one decision, a sense of the current at the iref pin with hysteresis, opens a 2000 um pmos header between vcc and vcc_on, the supply of the bias core, the LO buffer, the quad and the IF buffer, so in standby the core is unpowered and the mixer draws well under a microampere. The header's gate closes slowly, so the core wakes as from a supply ramp. The pmos mirror's gate has 0.25 pF to ground, so the mirror conducts while the core supply rises and vb_cb keeps up with vb_quad, which follows the supply. The start-up, power-up and iref-removal benches hold at most 1.363 V on any npn13G2 with 50 fF more on vb_cb, vb_quad and lo_enable, the route capacitance that drawing the bias block may add (runs/bias_route.csv). When iref is removed the header opens within about 3 ns, and a small nmos on each IF node, gated by the decision, pulls the IF nodes below the falling core supply, so the quad is not left with its emitters falling under IF nodes that lag. The decision reads present at about half of iref (48 to 66 % over the corners), not at the plan's 10 %, because below that the weak bias overstresses the input stage (signoff/pending, standby_threshold).

## Required tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45, KLayout 0.30 with its Python module, Magic and Netgen (which `signoff` drives for extraction and LVS), and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with NumPy and pytest (installed by `make setup`).

## Use

On a fresh machine, the first command sets up, draws the five cells and runs the main job, a 5.15 GHz tone at -30 dBm converted to 150 MHz at the typical corner, and prints gain and IF margin. The second runs the tests, the rule measurement on the drawn cells and the whole sign-off of both configurations, and prints the pending list.

```
make setup main
make test
```

`make sweeps` records the long sweeps into runs/ (about two hours and a half on 7 cores; `make sweep-startup_extracted`, which simulates every cell from its extraction, takes about 55 minutes of it) and `make datasheet` rewrites doc/datasheet.md from runs/ and the last `make signoff`. `make crossings` runs each block's shortest bench at the five crossings of process, supply, temperature and passives, holds the high-range gain within 3 dB over the corners and crossings together (a goal of the project's own), and rewrites doc/crossings.md. `make png` redraws the layout pictures in doc/.

## Results

Figures below come from `signoff run` of signoff/navband_micromixer.toml (kind models) and signoff/navband_core.toml (kind analog) in a run of `.ci/run` on a clean clone of commit 17eafc8, at the corners of the table that follows. Both configurations ended SIGNOFF PASS. Rows that name a make target or runs/ come from the recorded sweeps in runs/, and the spread over the crossings from doc/crossings.md. In the models configuration the input stage, the quad and the IF buffer are their extracted layouts, and the bias block and the LO buffer are schematics with the drawn wiring of their port nets beside them (signoff/pending). IIP3 and noise figure come from the command bench model, which simulates the same netlists block by block. doc/datasheet.md gives both ranges in full, from the recorded sweeps in runs/.

| Row | Specification | Worst | Where | Source |
|---|---|---|---|---|
| High-range conversion gain | at least 10 dB | 13.95 dB | slow_cold, f_lo 5.75 GHz | extracted core |
| Low-range conversion gain | at least 2 dB | 6.31 dB | slow_cold, f_lo 5.75 GHz | extracted core |
| High-range gain spread over corners | within 3 dB | 0.87 dB | tt, slow_cold, fast_hot at 5.15 GHz | extracted core |
| High-range gain spread over corners and crossings (make crossings) | within 3 dB, a goal of the project's own | 1.91 dB | 13.09 dB with ss, bcs, 3.0 V, -40 C to 15.00 dB with ff, wcs, 3.6 V, 105 C (make crossings at 884fe26) | extracted core |
| RF-pin S11, 4.9 to 5.9 GHz, both ranges | at most -10 dB | -17.33 dB | fast_hot, high range | extracted core |
| RF-pin S11 at 3.0 V and 105 C, every process corner | at most -10 dB | -15.14 dB | ss, high range | extracted core |
| LO-to-IF isolation, worst of 10 mismatch samples | at least 30 dB | 53.8 dB | tt, f_lo 4.75 GHz | extracted core |
| npn13G2 collector-emitter voltage at 3.6 V | at most 1.5 V | 1.36 V | fast_hot, -40 C, high range (more cases below) | extracted core |
| Supply current at 3.3 V, 27 C | at most 16 mA | 9.63 mA | tt, low range (9.06 mA high) | extracted core |
| IF line over every other line, 5.15 GHz tone, high range | at least 20 dB | 48.8 dB | fast_hot | extracted core |
| IF line over every other line, low range, f_lo 4.75 and 5.75 GHz | at least 20 dB, a row of the project's own | 28.7 dB | fast_hot, f_lo 4.75 GHz | extracted core |
| Bias settling after a 1 us ramp | at most 1000 ns | 0 ns | every corner | extracted core |
| Bias settling after a 20 ns supply edge | at most 1000 ns | 94 ns | slow_cold, 3.0 V, 105 C | extracted core |
| Low-range IIP3 | at least -3 dBm | 2.49 dBm | slow_cold | model |
| High-range input P1dB (stretch) | at least -12 dBm | -11.71 dBm | slow_cold | extracted core |
| Single-sideband noise figure (stretch) | at most 14 dB | 11.77 dB | fast_hot, an estimate from .noise | model |
| Model against transistors, high-range gain at tt | within 1 dB | 0.027 dB | 14.586 dB against 14.559 dB | model and extracted core |
| Model against the two-tone bench, IIP3, both ranges, every corner | within 1 dB, goals of the project's own | 0.22 dB | slow_cold, high range (-1.71 against -1.50 dBm) | model and extracted core |
| Model against the compression bench, high-range P1dB, every corner | within 1 dB, goals of the project's own | 0.25 dB | fast_hot, -8.73 against -8.48 dBm (0.16 dB at slow_cold, -11.88 against -11.71 dBm) | model and extracted core |
| Supply ripple to IF, 10 mV at 5.15 GHz | no limit | -26.9 dB | tt | extracted core |
| LO-to-RF isolation, worst of 10 mismatch samples | no limit, a row of the project's own | 77.5 dB | tt | extracted core |
| RF-to-IF isolation, worst of 10 mismatch samples | no limit, a row of the project's own | 53.8 dB | tt | extracted core |
| LO-to-IF isolation, worst of 200 mismatch samples (make sweep-isolation) | no limit | 49.4 dB | tt, f_lo 4.75 GHz, recorded before the standby state | extracted core |
| Absolute maximum RF input (make sweep-overdrive) | every npn13G2 at most 1.5 V | -8 dBm | in steady operation 1.459 V there, 1.692 V at -6 dBm, slow_cold, 105 C, LO at -2 dBm, recorded before the standby state; on the 20 ns supply edge at -8 dBm 1.453 V with every cell extracted (runs/startup_extracted.csv) | extracted core |
| Supply current in standby (iref absent), RF and LO off, 3.6 V | at most 100 uA, a row of the project's own | 0.114 uA | fast_hot, 105 C | extracted core |
| Supply current in standby, LO at 0 dBm and RF at -12 dBm, 3.6 V | no limit, a row of the project's own | 0.095 uA | every corner, -40 and 105 C | extracted core |
| IF outputs in standby, into 1 kohm with 0.5 pF | no limit, a row of the project's own | under 0.1 nV from 0 V | every corner | extracted core |
| Wake-up after iref steps on from standby | at most 1000 ns, a row of the project's own | 168 ns | slow_cold, 3.0 V, 105 C, low range | extracted core |
| Decision turn-on and fall-back, in % of 200 uA | no limit, rows of the project's own; the plan's threshold is near 10 % (signoff/pending, standby_threshold) | on at 48.1 to 66.3 %, off at 42.1 to 58.6 % | every corner, 3.0 and 3.6 V, -40 and 105 C | bias block schematic |

The bias follows a 1 us ramp quasi-statically, so every judged quantity is already within 1 % of its final value when the ramp ends, and that settling time reads 0 ns. On the 20 ns edge the header brings the core up 20 to 45 ns after the decision reads present, so the bias settles later than before the standby state (45 ns) and stresses the devices less. The transistor two-tone (twotone) reads an IIP3 of -0.08 dBm in the high range and 3.73 dBm in the low range at tt, and 2.69 dBm at slow_cold in the low range. The rows that name a make target or runs/ were recorded before the LO buffer took its current-source tail, the quad its load switch and the core its standby header, on the commits that their tables name, and have not been recorded again, except runs/sequencing.csv (0a3a362), runs/bias_route.csv and runs/startup_extracted.csv (fe76e15), which were recorded with the five cells drawn and the mirror's gate cap.

| Collector-emitter voltage at 3.6 V, every corner, both ranges, -40 and 105 C | Worst | Where | Source |
|---|---|---|---|
| LO at -5 dBm, RF at -12 dBm | 1.36 V | fast_hot, -40 C, high range | vce_max |
| LO at -5 and 0 dBm, RF at -10 dBm | 1.38 V | fast_hot, -40 C, high range | overdrive_vce |
| lowgain toggled either way, LO at -5 dBm, RF at -12 dBm | 1.36 V | fast_hot, -40 C | range_switch_vce |
| iref absent or at 15 or 30 % (standby), LO at -5 and 0 dBm and 4.75 GHz, RF at -12 dBm | 0.85 V | slow_cold, -40 C, iref at 30 % | no_iref_lo_vce |
| iref removed in 1 ns, LO at -5 and 0 dBm and 4.75 GHz, RF at -12 dBm | 1.36 V | slow_cold, 105 C, high range, LO at 0 dBm | iref_step_vce |
| iref ramped at 200 uA/us through the decision from standby, LO at 0 dBm and 4.75 GHz, RF at -12 dBm | 1.34 V | fast_hot, -40 C, high range | iref_ramp_vce |
| iref stepped on from standby, LO at 0 dBm and 4.75 GHz, RF at -12 dBm | 1.34 V | fast_hot, -40 C, high range | wake_vce |
| iref 0.5 us behind a 1 us supply ramp, LO and RF off | 1.23 V | fast_hot, -40 C | powerup_vce |
| iref absent, 1 us supply ramp, LO and RF off | 0.14 V | fast_hot, 105 C | no_iref_vce |
| 20 ns supply edge, iref present, LO and RF off | 1.31 V | tt, -40 C, low range | startup_vce |
| 20 ns supply edge, iref present, LO at -5 and -2 dBm and 4.75 GHz, RF at -12 dBm | 1.35 V | fast_hot, -40 C, high range | startup_signals_vce |
| the same edge with every cell extracted and the floorplan's routes, RF at -12 dBm, and at -8 dBm with the LO at -2 dBm | 1.46 V | slow_cold, -40 C, LO preamplifier | runs/startup_extracted.csv (make sweep-startup_extracted) |
| iref absent, 1 us supply ramp, then iref stepped on, LO and RF off | 1.21 V | fast_hot, -40 C | standby_vce |
| standby with the LO at 0 dBm and 4.75 GHz, RF at -12 dBm | 0.15 V | every corner | standby_signals_vce |

| Drawn cell | Area | Wiring capacitance | Row on the cell alone | Worst |
|---|---|---|---|---|
| navband_input_stage | 7240 um2 | 108 fF | S11 of the stage alone at most -10 dB | -15.7 dB, fast_hot |
| navband_quad | 5733 um2 | 304 fF | transimpedance at least 250 ohm | 287 ohm, slow_cold |
| navband_if_buffer | 948 um2 | 41 fF | gain at 150 MHz into the IF load at least -3 dB | -0.95 dB, slow_cold |
| navband_lo_buffer | 19449 um2 | 739 fF | LO amplitude at the quad bases with 11 fF of route on each, at least 0.25 V | 0.310 V, slow_cold, 5.75 GHz |
| navband_bias | 68119 um2 | 2109 fF | vb_quad against its stack-split law within 50 mV | -18.3 mV, fast_hot |

Every cell passes the kit's DRC with zero errors and matches its schematic in LVS. Of the figures that moved by more than 0.5 dB from the schematic, only S11 did: -23.7 dB on the schematic against -18.1 dB extracted at tt, and -17.3 dB against -14.9 dB at ss, 3.0 V and 105 C, from the DC block's bottom plate (53 fF) and the pin wiring. The quad's row is judged with the IF buffer, and its 0.3 pF, as load. With the IF buffer extracted the gain at tt moved by -0.03 dB and P1dB at slow_cold by +0.005 dB. The extracted LO buffer holds 11 mV more amplitude than its schematic with estimated loads (0.3165 against 0.3058 V at slow_cold and 5.75 GHz), because its drawn wiring is lighter than the estimates. The bias block's drawn wiring moved three collector-emitter rows by more than 10 mV, with 139 fF on vb_cb and 287 fF on the header's gate the cause: wake_vce to 1.532 V and iref_ramp_vce to 1.527 V until vb_cb's decoupling cap was cut by its wiring, and iref_step_vce to 1.501 V on the IF follower until the IF node holds were lengthened (doc/design_notes.rst). The resistor bodies' substrate capacitance lands on floating nodes in the extraction, and the kit's resistor models carry the same capacitance at their terminals (doc/design_notes.rst).

| Corner | Process | vcc | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow_cold | ss | 3.0 V | -40 C | wcs |
| fast_hot | ff | 3.6 V | 105 C | bcs |

The five crossings of process, supply, temperature and passives are recorded in doc/crossings.md. Open items are listed in `signoff/pending`, which CI prints.

The whole of `.ci/run` took 40.9 minutes (2455 s) on a clean clone of 17eafc8 on 8 cores of this machine, over the 30 minutes that the specification aims at. The sign-off of the models configuration is most of it: 32.8 minutes (1965 s) of rows, the largest shares the iref ramp's 12 runs (2688 s summed over the runs), the 108 runs of the vce bench (1832 s) and the 24 runs of the supply edge with the signals (1596 s), and 7.3 minutes (437 s) of planted faults, most of them the model at three corners. A single iref ramp run took 211 s on this machine at 0c926ac, before the mirror's gate cap and the supply edge with the signals, with one other run beside it, against about 120 s in the run times of doc/design_notes.rst. The benches that walk every npn13G2 keep only the nodes that their figures read, so the whole build/ of a run holds about 1.5 GB. doc/design_notes.rst (Run times) gives how the benches' steps and settling were chosen and what each moved.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V, rising in 20 ns or more | supply |
| gnd | supply | 0 V | ground and substrate |
| rf | input | 50 ohm, AC-coupled on chip | RF input, 4.9 to 5.9 GHz |
| lo_p, lo_n | input | 100 ohm differential, AC-coupled on chip | LO, -8 to -2 dBm (nominal -5 dBm, absolute maximum 0 dBm), 4.75 to 5.75 GHz |
| if_p, if_n | output | DC-coupled, common mode 1.94 V at tt (1.66 V slow_cold, 2.23 V fast_hot, conv), near 0 V in standby | IF into 1 kohm with 0.5 pF, differential |
| iref | input | 200 uA into the pin, which sits at 1.8 to 2.2 V; absent is standby | bias reference and standby control |
| lowgain | input | CMOS, 0 or vcc | 0 selects the high-gain range, vcc the low-gain range |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top level navband_micromixer |
| layout/ | the KLayout script of each drawn cell, the kit set-up and drawing helpers they share (kit.py), the rule measurement and the picture script |
| model/ | the Python model of gain, compression, intercept and noise figure, and its block decks |
| runs/ | recorded sweeps, each table with the command and commit that made it |
| benches/ | the ngspice decks, their shared sources and load, the measurement code, the crossing configuration and the configuration of the extracted supply-edge sweep (extracted.toml) |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code and the rule measurement, their cases and the planted faults |
| doc/ | datasheet and its generator, design review table, design notes, crossings, floorplan, current density of the drawn cells and layout pictures |

## Benches

| Bench | Figures | Method |
|---|---|---|
| conv | gain_db, if_margin_db, idd_ma, branch_a_ma, branch_b_ma | transient, RF at -30 dBm and f_lo + 150 MHz, 5 ns settling, then one 20 ns common period at 2 ps |
| s11 | s11_db | .ac of the RF pin from a 50 ohm port, worst over 4.9 to 5.9 GHz |
| isolation | lo_if_db | transient, LO only, LO line in the 1 kohm load against -5 dBm |
| leakage | lo_rf_db, rf_if_db | transient, LO at -5 dBm and RF at -30 dBm at f_lo + 150 MHz, 15 ns settling, then one 20 ns common period at 2 ps; the LO line in the RF source's 50 ohm and the RF line in the 1 kohm load, each against its generator's available power |
| vce | vce_max_v | transient at 3.6 V, LO at -5 dBm, RF at -12 dBm (rf_dbm and lo_dbm can be set), 5 ns settling, then one 6.67 ns IF period at 1 ps, largest collector-emitter voltage of every npn13G2; with iref below full scale the run starts in standby, iref reaches its level in 1 ns and the steps are 5 ps; the mean supply current of the window (idd_ua) is printed too |
| range_switch | vce_max_v | as vce, with lowgain toggled at 5 ns from the other range |
| powerup | settle_ns, vce_peak_v | vcc ramp over 1 us, iref 0.5 us behind (or absent), 1 ns steps |
| startup | settle_ns, vce_peak_v | vcc edge of 20 ns with iref present, LO and RF off, 0.5 ns steps |
| startup_signals | vce_max_v | vcc edge of 20 ns with iref present, the LO at 4.75 GHz (-5 or -2 dBm) and RF at -12 dBm running from the start, 100 ns at 5 ps steps |
| iref_step | vce_max_v | iref removed in 1 ns with the LO at 4.75 GHz (-5 or 0 dBm) and RF at -12 dBm, 40 ns at 5 ps steps |
| ripple | if_line_mv, supply_to_if_db | 10 mV on vcc at 5.15 GHz with the LO running and the RF terminated |
| standby | standby_ua, if_standby_v, settle_ns, vce_peak_v | vcc ramp over 1 us with iref absent, supply current and the higher IF output averaged over 200 ns before iref steps on in 10 ns at 3 us, then the wake-up time until supply current (4 ns average), vb_cb and vb_quad stay within 1 %, 1 ns steps |
| wake | vce_max_v | iref stepped on in 10 ns from absent with the LO at 0 dBm and 4.75 GHz and RF at -12 dBm, 120 ns at 5 ps steps |
| iref_ramp | vce_max_v | iref stepped from absent to 48 % in 1 ns, then ramped at 200 uA/us (0 to 200 uA over 1 us) through the decision, with the LO at 0 dBm and 4.75 GHz and RF at -12 dBm, 300 ns at 10 ps steps |
| decision | on_pct, off_pct | bias block alone into a resistive load, iref ramped to 200 uA over 10 us and back, 5 ns steps; iref where the header gate crosses half its swing on the way up and on the way down |

The benches that walk every npn13G2 (vce, range_switch, iref_step, iref_ramp, powerup, startup, startup_signals, standby, wake and block_lo_buffer) save only the collectors and emitters of the devices in the simulated netlist, listed by benches/save_list.py before the transient, and the nodes that their other figures read.
| model | gain_high_db, gain_low_db, iip3_low_dbm, iip3_high_dbm, p1db_high_dbm, p1db_pin_high_dbm, nf_ssb_high_db | block decks through the simulated netlist, each started from the whole chain's solution: the input stage's linear and cubic terms from a two-tone run, the quad, loads and IF buffer with the LO running driven by every line of the input stage's branch currents, .noise at the LO sidebands and at 32 static LO phases |
| twotone | iip3_dbm | two tones 140 and 160 MHz above a 5 GHz LO in series behind the one 50 ohm source, at -26 and -20 dBm a tone, 2 ps steps, IM3 slope printed |
| compression | p1db_dbm | six transients from -30 to -5 dBm at 2 ps steps, high range |
| block_input_stage | s11_db, gm_ms | the input stage alone with the quad at rest, both ranges |
| block_quad | zt_ohm, lo_amp_v | the quad alone, branch currents with a 5.15 GHz part, LO through the buffer's coupling network, the IF buffer as load |
| block_lo_buffer | lo_amp_v, idd_ma, vce_max_v | the LO buffer alone into a quad stand-in, LO at -5 dBm, with route capacitance on the LO pins and collectors that can be set |
| block_if_buffer | gain_db | the IF buffer alone, 20 mV peak differential at 150 MHz on the IF nodes biased 0.32 V under vcc, into 1 kohm with 0.5 pF |
| block_bias | vb_quad_law_err_v, vb_quad_law_err_low_v | the bias block alone with a copy of the input branch and the quad as load, vb_quad against its stack-split law in both ranges |

## Layout

The cells are placed on one vertical axis (doc/floorplan.md): the LO buffer at the bottom, the input stage above it, the quad above the input stage and the IF buffer above the quad, with the bias block to the left of the input stage. Each script builds its cell from the kit's PCells through layout/kit.py, which holds the kit set-up and the few drawing helpers that all five share, and draws its own routes. Every via array and strap is sized in the script for its largest DC current over the corners and both temperature ends against the kit's DC limits, and doc/current_density.md lists each path. `layout/rules.py` measures LU.b, counting only contacted ties on gnd, and the wide-metal spacing rules on every drawn cell as a check of the project's own, beside the kit's DRC.

The input stage places the common-base device and the cascode side by side as a matched pair, the mirror diode and mirror output side by side below them, and the three emitter resistors in one row between dummies. The DC block's bottom plate is on rf_in. The quad's four devices form a cross-coupled 2 x 2 array, and the loads, shunts, shared resistor and switches are mirrored about its axis. Its loads are drawn straight, so the cell is 26 x 220.5 um (signoff/pending, quad_resistor_folding). The load switch, which opens the loads while the quad's standby pin is high, sits on the axis below the shared resistor in a well of its own with a tie at each end of its fingers, and its gate line runs on Metal4 from one edge of the cell to the other, so that both IF sides see it alike. The top level ties standby to ground, because the header on the core supply gates the loads with the rest of the core (doc/design_notes.rst, Standby: a header on the core supply).

The LO buffer places its input caps and terminations mirrored along the bottom edge, the preamplifier and limiting pairs side by side with their loads mirrored, and the 0.5 pF coupling caps with their 5 kohm bias resistors as a mirrored pair at the top corners, where lo_q_p and lo_q_n leave toward the quad. The preamplifier's loads are interdigitated, and its long rsil resistors are folded. The IF buffer mirrors its two halves, each a follower over its pull-down with its cascode above, and stacks the two filter caps on the axis so that each IF node carries one bottom plate. The bias block draws the header as four rows of 50 fingers, the pmos mirror units in one common-centroid row with dummies, and the replica legs as the input stage draws its branch; its long resistors are folded and the vb_cb caps have their top plates on vb_cb.

![input stage](doc/navband_input_stage.png)
![quad](doc/navband_quad.png)
![LO buffer](doc/navband_lo_buffer.png)
![IF buffer](doc/navband_if_buffer.png)
![bias block](doc/navband_bias.png)
