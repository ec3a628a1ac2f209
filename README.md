# navband_micromixer

navband_micromixer is a double-balanced downconversion mixer for a 5 GHz wireless LAN receiver on IHP SG13G2. It converts 4.9 to 5.9 GHz RF to a 150 MHz IF with a low-side LO of 4.75 to 5.75 GHz, from a 3.0 to 3.6 V supply over -40 to 105 C. The input is a Gilbert micromixer stage: a common-base device and a diode-loaded common-emitter mirror split the single-ended RF into two antiphase class-AB currents and present a resistive 50 ohm match without a balun. A gain-range pin selects a high-gain range or a low-gain, high-linearity range.

The circuit is hand-written SPICE on the kit's npn13G2, sg13_hv MOS, rsil, rppd, rhigh and cap_cmim devices.

```
                 vcc                        vcc                  vcc
                  |                          |                    |
 lo_p, lo_n ->[ LO buffer ]--0.5 pF--> quad bases       [ rsil loads + range shunts ]
                  ^  (5 kohm to vb_quad)                      |            |
                  |                                      [ switching quad ]-----> if_q_p, if_q_n
 iref ----->[ bias block ]--vb_lo, vb_quad                    ^            ^             |
 lowgain -->[            ]--vb_cb---------+           branch_a |            | branch_b [ IF buffer ]--> if_p, if_n
                  |                       +-->[ input stage: common base | mirror + cascode ]
                  +-- lowgain to quad range switches                 ^
 rf --------------------------------------------------------- 8 pF DC block
```

## Required tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with NumPy and pytest (installed by `make setup`).

## Use

On a fresh machine, the first command sets up and runs the main job, a 5.15 GHz tone at -30 dBm converted to 150 MHz at the typical corner, and prints gain and IF margin. The second runs the tests and the whole sign-off.

```
make setup main
make test
```

## Results

Figures below come from `signoff run signoff/navband_micromixer.toml` on the schematic (no block is drawn yet), at the corners of the table that follows. None comes from an extracted layout or from the model yet.

| Row | Specification | Worst | Where |
|---|---|---|---|
| High-range conversion gain | at least 10 dB | 14.33 dB | fast_hot, f_lo 5.75 GHz |
| Low-range conversion gain | at least 2 dB | 5.32 dB | fast_hot, f_lo 5.75 GHz |
| High-range gain spread over corners | within 3 dB | 0.48 dB | tt, slow_cold, fast_hot at 5.15 GHz |
| RF-pin S11, 4.9 to 5.9 GHz, both ranges | at most -10 dB | -15.99 dB | fast_hot, high range |
| LO-to-IF isolation, worst of 10 mismatch samples | at least 30 dB | 46.7 dB | tt, f_lo 4.75 GHz |
| npn13G2 collector-emitter voltage at 3.6 V | at most 1.5 V | 1.397 V | slow_cold, -40 C, high range |
| Supply current at 3.3 V, 27 C | at most 16 mA | 6.17 mA | tt, low range (5.66 mA high) |
| IF line over every other line, 5.15 GHz tone | at least 20 dB | 43.5 dB | fast_hot |
| Bias settling after the later ramp | at most 1000 ns | 0 ns | every corner |
| Low-range IIP3 (model) | at least -3 dBm | not measured | the model is not built yet |
| High-range input P1dB (stretch) | at least -12 dBm | -12.84 dBm | slow_cold (missed) |
| Single-sideband noise figure (model, stretch) | at most 14 dB | not measured | the model is not built yet |

The bias follows the iref ramp quasi-statically, so every judged quantity is already within 1 % of its final value when the ramp ends, and the settling time reads 0 ns.

| Corner | Process | vcc | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow_cold | ss | 3.0 V | -40 C | wcs |
| fast_hot | ff | 3.6 V | 105 C | bcs |

Open items are listed in `signoff/pending`, which CI prints.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | supply |
| gnd | supply | 0 V | ground and substrate |
| rf | input | 50 ohm, AC-coupled on chip | RF input, 4.9 to 5.9 GHz |
| lo_p, lo_n | input | 100 ohm differential, AC-coupled on chip | LO, -5 dBm, 4.75 to 5.75 GHz |
| if_p, if_n | output | DC-coupled, common mode 1.99 V at tt (1.71 V slow_cold, 2.30 V fast_hot, conv) | IF into 1 kohm with 0.5 pF, differential |
| iref | input | 200 uA into the pin | bias reference |
| lowgain | input | CMOS, 0 or vcc | 0 selects the high-gain range, vcc the low-gain range |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top level navband_micromixer |
| benches/ | the ngspice decks, their shared sources and load, and the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | design review table and design notes |

## Benches

| Bench | Figures | Method |
|---|---|---|
| conv | gain_db, if_margin_db, idd_ma, branch_a_ma, branch_b_ma | transient, RF at -30 dBm and f_lo + 150 MHz, 10 ns settling, then one 20 ns common period at 1 ps |
| s11 | s11_db | .ac of the RF pin from a 50 ohm port, worst over 4.9 to 5.9 GHz |
| isolation | lo_if_db | transient, LO only, LO line in the 1 kohm load against -5 dBm |
| vce | vce_max_v | transient at 3.6 V, LO at -5 dBm, RF at -12 dBm, largest collector-emitter voltage of every npn13G2 |
| range_switch | vce_max_v | as vce, with lowgain toggled at 5 ns from the other range |
| powerup | settle_ns, vce_peak_v | vcc ramp over 1 us, iref 0.5 us behind (or absent), 1 ns steps |
| compression | p1db_dbm | six transients from -30 to -5 dBm, high range |
| block_bias, block_input_stage, block_lo_buffer | block figures | block benches for design, with the next stage as load; no row uses them |
