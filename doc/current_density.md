# Current density of the drawn core

Every via array and metal strap of the input stage and the quad is sized for the largest DC current it can carry, against the DC limits of the kit's technology LEF (DCCURRENTDENSITY AVERAGE in sg13g2_tech.lef).

| Layer | DC limit |
|---|---|
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |
| Metal1 | 1 mA/um |
| Metal2 to Metal5 | 2 mA/um |

The largest branch current is 0.934 mA, in the low range at fast_hot (`signoff sim signoff/navband_micromixer.toml conv --corner fast_hot --at lowgain=1 -j 2`, branch_b_ma, with the input stage and quad extracted). The run gave the same figure at commits afdcd65 and 4f5a8d2, and at f_lo of 4.75, 5 and 5.75 GHz. In the low range tt reads 0.868 mA and slow_cold 0.815 mA (conv, f_lo 5 GHz, commit abc8b68, which draws the same layout as 4f5a8d2), and the high range reads 0.579 mA at tt (conv, f_lo 5 GHz, commit 4f5a8d2). With the load switch in the quad, the low range was run again at both ends of the temperature range at every corner (`signoff sim signoff/navband_micromixer.toml conv --corner C --at f_lo=5e9 --at lowgain=1 --at temp=T -j 2`, extracted core, commit 5af035c).

| Corner | Branch current at -40 C | Branch current at 105 C |
|---|---|---|
| tt | 0.850 mA | 0.882 mA |
| slow_cold | 0.815 mA | 0.827 mA |
| fast_hot | 0.891 mA | 0.934 mA |

The branch currents follow the bias block and the rppd emitter resistors, not the rsil loads, so they peak hot, and 0.934 mA stays the bound. Every other current in the core is bounded by that branch current, so each layout script holds it as one constant and derives the rest as follows.

- Each device, emitter resistor and emitter node of the input stage carries one branch, and gnd carries both.
- A quad device carries the whole branch while the LO is held in one state. With the LO running it carries half on average.
- Each IF node collects one branch in either case, because it takes one device of each pair. The load, shunt and shunt switch of that node carry part of it.
- xr_common, the load switch and the vcc rail carry both branches at most, which is the whole supply current of the quad. Each of the switch's four drain fingers and three inner source fingers carries a quarter of it, and each outer source finger an eighth.
- The across path carries only the difference between the two branches (0.0014 mA in the same run).
- Base currents are bounded with a current gain of 20, below the 31 that the design notes give for the npn13G2 at 105 C.

Each script computes the number of cuts and the width of each strap from these currents with a margin of 1.25. Every path therefore runs at 80 % of its limit or less. An array that fills a given box (a collector strip or a resistor head) keeps its fill, and the script stops if that holds fewer cuts than the current needs. The tables give each path's capacity as the number of cuts in one level times 0.4 mA, or the width times the layer's limit. Cells drawn by the kit (the npn13G2 emitter vias, the collector and resistor contacts) are not included.

## navband_input_stage

| Net | From | To | Layer or via | Largest DC current | Capacity | Ratio |
|---|---|---|---|---|---|---|
| branch_a | xq_cb collector strip | Metal2 output | Via1, 18 cuts along the strip | 0.934 mA (one branch) | 7.2 mA | 13 % |
| branch_a, branch_b | collector | pin | Metal2, 3.8 um | 0.934 mA (one branch) | 7.6 mA | 12 % |
| branch_b | xq_cc collector strip | Metal2 output | Via1, 18 cuts along the strip | 0.934 mA (one branch) | 7.2 mA | 13 % |
| c_m | xq_m collector strip | Metal2 strap | Via1, 18 cuts along the strip | 0.934 mA (one branch) | 7.2 mA | 13 % |
| c_m | xq_m collector | xq_cc emitter | Metal2, 7.4 um | 0.934 mA (one branch) | 14.8 mA | 6 % |
| e_cb | xq_cb emitter | Metal3 strap | Via2, 6 x 4 | 0.934 mA (one branch) | 9.6 mA | 10 % |
| e_cb | xq_cb emitter | xr_e top head | Metal3, 2.56 um | 0.934 mA (one branch) | 5.1 mA | 18 % |
| e_cb | Metal3 strap | xr_e top head | Via2, 6 x 1 | 0.934 mA (one branch) | 2.4 mA | 39 % |
| e_cb, e_d, e_m | resistor top head | Metal2 bar | Via1, 24 x 1 | 0.934 mA (one branch) | 9.6 mA | 10 % |
| e_d, e_m | resistor top head | xq_d, xq_m emitter | Metal2, 3.81 um | 0.934 mA (one branch) | 7.6 mA | 12 % |
| rf_in | xr_e bottom head | Metal5 | Via1 to Via4, 24 x 1 | 0.934 mA (one branch) | 9.6 mA | 10 % |
| rf_in | xr_e bottom head | DC block bottom plate | Metal5, 9.96 um | 0.934 mA (one branch) | 19.9 mA | 5 % |
| rf_in | DC block bottom plate | loop | Metal5, 2.0 um | 0.934 mA (one branch) | 4.0 mA | 23 % |
| rf_in | Metal5 | loop | Via1 to Via4, 3 x 8 | 0.934 mA (one branch) | 9.6 mA | 10 % |
| rf_in | loop | xq_d collector | Metal1, 1.17 um | 0.934 mA (one branch) | 1.17 mA | 80 % |
| rf_in | xq_d collector strip, widened | xq_d collector contacts | Metal1, 1.17 um | 0.934 mA (one branch) | 1.17 mA | 80 % |
| vb_cb | pin | xq_cb and xq_cc bases | Via1 and Via2, 3 x 1 | 0.093 mA (both bases) | 1.2 mA | 8 % |
| gnd | xr_s and xr_m bottom heads | pin, either end of the strap | Metal1, 2.34 um | 1.868 mA (both branches) | 2.34 mA | 80 % |

The collector strips of xq_cb, xq_cc and xq_m keep the cell's 0.44 um of Metal1, because a via row runs along their whole length and each segment carries only the current of its own length of strip (about 0.05 mA). The gnd pin is labelled on the strap, and the rails beside the devices carry only the substrate ties.

## navband_quad

| Net | From | To | Layer or via | Largest DC current | Capacity | Ratio |
|---|---|---|---|---|---|---|
| branch_a, branch_b | pin | both emitters of a pair | Metal2, 1.2 um | 0.934 mA (one branch) | 2.4 mA | 39 % |
| if_q_p, if_q_n | each collector strip, widened | the channel | Metal1, 1.17 um | 0.934 mA (one branch, LO held) | 1.17 mA | 80 % |
| if_q_p | xq1 collector | Metal3 riser | Via1 and Via2, 2 x 2 | 0.934 mA (one branch, LO held) | 1.6 mA | 58 % |
| if_q_p | xq3 collector | channel | Metal1 riser, 1.17 um | 0.934 mA (one branch, LO held) | 1.17 mA | 80 % |
| if_q_p | xq3 riser | Metal2 crossing | Via1, 2 x 2 | 0.934 mA (one branch, LO held) | 1.6 mA | 58 % |
| if_q_p | xq3 riser | Metal3 riser | Metal2, 0.59 um | 0.934 mA (one branch, LO held) | 1.18 mA | 79 % |
| if_q_p | Metal2 crossing | Metal3 riser | Via2, 2 x 2 | 0.934 mA (one branch, LO held) | 1.6 mA | 58 % |
| if_q_n | xq2, xq4 collector | Metal3 riser | Via1 and Via2, 2 x 2 each | 0.934 mA (one branch, LO held) | 1.6 mA | 58 % |
| if_q_p, if_q_n | quad | IF bar | Metal3 riser, 0.6 um | 0.934 mA (one branch) | 1.2 mA | 78 % |
| if_q_p, if_q_n | Metal3 riser | IF bar | Via2, 2 x 2 | 0.934 mA (one branch) | 1.6 mA | 58 % |
| if_q_p, if_q_n | riser | load, shunt and across ends | Metal2 bar, 0.59 um | 0.934 mA (one branch) | 1.18 mA | 79 % |
| if_q_p, if_q_n | IF bar | xr_load bottom head | Via1, 3 x 1 | 0.934 mA (part of one branch) | 1.2 mA | 78 % |
| if_q_p, if_q_n | IF bar | xr_shunt bottom head | Via1, 3 x 1 | 0.934 mA (part of one branch) | 1.2 mA | 78 % |
| if_q_p, if_q_n | IF bar | xr_across bottom head | Via1, 3 x 1 | 0.01 mA (branch difference) | 1.2 mA | 1 % |
| load_cm | xr_common top head | xr_load top heads | Metal1, 1.17 um | 0.934 mA (one load) | 1.17 mA | 80 % |
| shunt_p, shunt_n | xr_shunt top head | Metal2 riser | Via1, 3 x 1 | 0.934 mA (part of one branch) | 1.2 mA | 78 % |
| shunt_p, shunt_n | xr_shunt top head | switch drain | Metal2, 0.59 um | 0.934 mA (part of one branch) | 1.18 mA | 79 % |
| shunt_p, shunt_n | switch drain finger | Metal2 strap | Via1, 1 x 12 along the finger | 0.934 mA (part of one branch) | 4.8 mA | 19 % |
| vcc | switch source fingers | Metal3 straps | Via1 and Via2, 1 x 12 along each finger | 0.467 mA (half of one branch) | 4.8 mA | 10 % |
| vcc | switch sources | vcc rail | Metal3, 0.3 um each | 0.467 mA (half of one branch) | 0.6 mA | 78 % |
| load_feed | xr_common bottom head | Metal2 feed | Via1, 3 x 2 | 1.868 mA (both branches) | 2.4 mA | 78 % |
| load_feed | Metal2 feed | load switch drain strap | Metal2, 1.17 um | 1.868 mA (both branches) | 2.34 mA | 80 % |
| load_feed | drain strap | each drain finger | Metal2, 0.3 um | 0.467 mA (a quarter of both branches) | 0.6 mA | 78 % |
| load_feed | each drain finger | Metal2 strip | Via1, 1 x 48 along the finger | 0.467 mA (a quarter of both branches) | 19.2 mA | 2 % |
| vcc | each source finger | Metal3 strip | Via1 and Via2, 1 x 48 along the finger | 0.467 mA (a quarter of both branches) | 19.2 mA | 2 % |
| vcc | each source finger | source strap | Metal3, 0.3 um | 0.467 mA (a quarter of both branches) | 0.6 mA | 78 % |
| vcc | source strap | Metal3 riser | Metal3, 1.17 um | 1.868 mA (both branches) | 2.34 mA | 80 % |
| vcc | load switch | vcc rail | Metal3 riser, 1.17 um | 1.868 mA (both branches) | 2.34 mA | 80 % |
| vcc | pin | shunt switches, load switch | Metal3 rail, 1.17 um | 1.868 mA (both branches) | 2.34 mA | 80 % |

The drain and source fingers of the shunt switches are 0.16 um of Metal1. With a cut every 0.41 um along the 5 um finger, each segment carries at most 0.095 mA of the 0.934 mA bound, which is 60 % of its 0.16 mA. The load switch's 20 um fingers have the same cut pitch, so each segment carries at most 0.012 mA of the 0.467 mA of a finger (7 % of 0.16 mA). The load switch's gate (standby), the across switch, the range inverter, the well ties and the LO bases carry no DC current beyond leakage and base current, and keep the minimum arrays.

## navband_if_buffer

Each follower carries its pull-down's current, and its cascode carries the same. The largest is 1.182 mA in xq_p's emitter at fast_hot, 3.6 V and -40 C in the low range, from an operating point of the conv deck of `signoff sim signoff/navband_micromixer.toml conv --corner fast_hot --at f_lo=5e9 --at lowgain=1 -j 2` at commit 397542f (IF buffer schematic), with its transient replaced by `op` and run at -40 and 105 C, both ranges, at fast_hot and slow_cold. The IF nodes sit higher when cold, because the quad's rsil loads drop less then, so the current peaks at -40 C (1.118 mA at 105 C). slow_cold reads 0.679 mA at most. The script holds 1.183 mA for one half. vcc and gnd carry both halves, 2.366 mA. The outputs carry no DC current into the differential IF load, and the if_p strap is sized for one follower all the same. The holds, the filter caps and the bases carry no DC current beyond leakage and base current (beta above 20).

| Net | From | To | Layer or via | Largest DC current | Capacity | Ratio |
|---|---|---|---|---|---|---|
| if_p, if_n | xr_pull top head | Metal1 pad | Metal1, 2.0 um | 1.183 mA (one follower) | 2.0 mA | 59 % |
| if_p, if_n | Metal1 pad | Metal2 strap | Via1, 5 x 3 | 1.183 mA (one follower) | 6.0 mA | 20 % |
| if_p, if_n | xr_pull pad | xq_p, xq_n emitter | Metal2, 2.0 um | 1.183 mA (one follower) | 4.0 mA | 30 % |
| if_p, if_n | xq_p, xq_n emitter | pin | Metal2, 0.74 um | 1.183 mA (one follower, none into the differential load) | 1.48 mA | 80 % |
| follow_p, follow_n | xq_p, xq_n collector strip | Metal2 strap | Via1, 9 along the strip | 1.183 mA (one follower) | 3.6 mA | 33 % |
| follow_p, follow_n | xq_p, xq_n collector | cascode emitter | Metal2, 3.7 um | 1.183 mA (one follower) | 7.4 mA | 16 % |
| vcc | cascode collector strip | Metal3 strap | Via1 and Via2, 9 along the strip | 1.183 mA (one follower) | 3.6 mA | 33 % |
| vcc | cascode collector | vcc rail | Metal3, 3.7 um | 1.183 mA (one follower) | 7.4 mA | 16 % |
| vcc | pin | both cascodes | Metal3 rail, 1.48 um | 2.366 mA (both followers) | 2.96 mA | 80 % |
| gnd | xr_pull bottom head | gnd rail | Metal1, 2.0 um | 1.183 mA (one pull-down) | 2.0 mA | 59 % |
| gnd | both pull-downs | pin | Metal1 rail, 2.96 um | 2.366 mA (both pull-downs) | 2.96 mA | 80 % |

The collector strips keep the cell's 0.44 um of Metal1, because a via row runs along their whole length, so each segment carries about 0.13 mA. The kit's rppd head is 0.96 um of Metal1, too narrow for the whole current with the margin, so the script widens it to 2.0 um on both heads and takes the top head's current to Metal2 through vias spread over a pad above it. The cascode bases, the inputs if_q_p and if_q_n, the holds and absent keep the minimum widths and arrays.

## navband_lo_buffer

The LO buffer's currents come from the operating point of block_lo_buffer at fast_hot and both temperature ends (`signoff sim signoff/navband_micromixer.toml block_lo_buffer --corner fast_hot --at temp=-40,105 --at f_lo=4.75e9 -j 2`, schematic before the fold, with the device currents printed from the same deck). Every resistor in the tail and reference paths is rsil or rppd, and the rsil share makes the currents peak cold, so -40 C sets the bound. The tt and slow_cold runs of the same command drew less (5.18 and 4.43 mA from vcc at -40 C, against 6.14 mA at fast_hot).

| Current at fast_hot, 3.6 V | -40 C | 105 C |
|---|---|---|
| Pair tail (xqsource, xrdrop, xrref, xrref_sil) | 4.274 mA | 2.865 mA |
| Preamplifier tail (xrpre_tail, xrpre_common) | 1.568 mA | 1.056 mA |
| Reference (xrref_top, xqclamp, xqref) | 0.268 mA | 0.300 mA |
| Supply (vcc), which xmtail also carries | 6.14 mA | 4.24 mA |

The input caps keep the pair balanced at DC, so each load, collector and pair emitter carries half the tail on average (2.137 mA), and each preamplifier load half the preamplifier tail (0.784 mA). The fold widened xrdrop and xrref_sil from 4 to 6 um and xrpre_tail from 1 to 2 um at the same value, because a 3.96 um head holds 9 cuts and 3.96 mA of Metal1 against the 14 cuts and 5.34 mA that the pair tail needs with the margin, and a 0.96 um head holds 2 cuts against the 5 that the preamplifier tail needs.

| Net | From | To | Layer or via | Largest DC current | Capacity | Ratio |
|---|---|---|---|---|---|---|
| vcc | pin | Metal4 strap | Metal4 riser on the axis, 3.84 um | 6.14 mA (supply) | 7.68 mA | 80 % |
| vcc | Metal4 strap | xrload and xrref_top | Metal4, 2.0 um | 2.44 mA (one load and the reference) | 4.0 mA | 61 % |
| vcc | Metal4 strap | xrload bottom head | Via1 to Via3, 9 x 1 | 2.137 mA (one load) | 3.6 mA | 59 % |
| vcc | Metal4 strap | xrpre_common bottom head | Via1 to Via3, 5 x 1 | 1.568 mA (preamplifier tail) | 2.0 mA | 78 % |
| vcc | Metal4 strap | xrref_top head | Via1 to Via3, 1 x 2 | 0.300 mA (reference) | 0.8 mA | 38 % |
| pre_top | xrpre_common top head | xrpre_p1 and xrpre_n1 top heads | Metal1, 1.91 um | 0.784 mA (one preamplifier load) | 1.91 mA | 41 % |
| pre_p_fold, pre_n_fold | bottom head | bottom head | Metal2 0.7 um (with Via1, 5 x 1), Metal1 1.0 um | 0.784 mA (one preamplifier load) | 1.4 mA, 1.0 mA | 56 %, 78 % |
| pre_p, pre_n | xrpre top head | preamplifier collector | Via1 5 x 1, Metal2 0.5 um, Via1 2 x 2 | 0.784 mA (one preamplifier load) | 2.0 mA, 1.0 mA, 1.6 mA | 39 %, 78 %, 49 % |
| pre_p, pre_n | Metal2 | preamplifier collector strip | Metal1, 0.99 um | 0.784 mA (one preamplifier load) | 0.99 mA | 79 % |
| pre_tail | preamplifier emitters | axis | Metal2, 1.555 um each side | 0.784 mA (one device) | 3.1 mA | 25 % |
| pre_tail | axis | xrpre_tail1 top head | Metal2 0.98 um, Via2 2 x 3, Metal3 1.4 um, Via1 and Via2 5 x 1 | 1.568 mA (preamplifier tail) | 1.96, 2.4, 2.8, 2.0 mA | 80 %, 65 %, 56 %, 78 % |
| pre_tail_1 to pre_tail_12 | segment | segment | Metal1 join, 1.96 um | 1.568 mA (preamplifier tail) | 1.96 mA | 80 % |
| tail_switch | xrpre_tail13 bottom head | drain plate | Via1 and Via2 5 x 1, Metal3 0.98 um | 1.568 mA (preamplifier tail) | 2.0 mA, 1.96 mA | 78 %, 80 % |
| collector_p, collector_n | pair collector strip | xrload top head | Metal1, 3.7 um | 2.137 mA (one load) | 3.7 mA | 58 % |
| tail | each pair emitter | Metal3 strap | Via2, 9 x 3 | 2.137 mA (one device) | 10.8 mA | 20 % |
| tail | pair emitters | xrdrop1 top head | Metal3, 2.68 um | 4.274 mA (pair tail) | 5.36 mA | 80 % |
| tail | Metal3 | xrdrop1 top head | Via1 and Via2, 14 x 1 | 4.274 mA (pair tail) | 5.6 mA | 76 % |
| drop_1, drop_2, ref_sil_1 to ref_sil_3 | segment heads | Metal2 join | Via1, 14 x 1 at each head | 4.274 mA (pair tail) | 5.6 mA | 76 % |
| drop_1, drop_2, ref_sil_1 to ref_sil_3 | segment | segment | Metal2 join, 2.68 um | 4.274 mA (pair tail) | 5.36 mA | 80 % |
| source | xrdrop3 bottom head | Metal2 | Via1, 14 x 1 | 4.274 mA (pair tail) | 5.6 mA | 76 % |
| source | xrdrop3 | xqsource collector | Metal2, 3.25 um | 4.274 mA (pair tail) | 6.5 mA | 66 % |
| source | Metal2 | xqsource collector strip, widened to 0.98 um | Via1, 9 x 2 | 4.274 mA (pair tail) | 7.2 mA | 59 % |
| ref_emitter | xqsource emitter | xrref bottom head | Metal2, 3.7 um down, 2.7 um across, 5.96 um up | 4.274 mA (pair tail) | 5.4 mA at the narrowest | 79 % |
| ref_emitter | Metal2 | xrref bottom head | Via1, 14 x 1 | 4.274 mA (pair tail) | 5.6 mA | 76 % |
| ref_mid | xrref top head | xrref_sil1 bottom head | Metal1, 5.96 um | 4.274 mA (pair tail) | 5.96 mA | 72 % |
| tail_switch | xrref_sil4 bottom head | Metal2 | Via1, 14 x 1 | 4.274 mA (pair tail) | 5.6 mA | 76 % |
| tail_switch | xrref_sil4 | Metal3 strap | Metal2 5.96 um, Via2 14 x 5 | 4.274 mA (pair tail) | 11.9 mA, 28 mA | 36 %, 15 % |
| tail_switch | reference | drain plate | Metal3, 2.86 um | 4.574 mA (pair tail and reference) | 5.72 mA | 80 % |
| tail_switch | each drain finger | drain plate | Via1 and Via2, 1 x 24 along the finger | 1.535 mA (a quarter of the supply) | 9.6 mA | 16 % |
| gnd | each source finger | Metal2 strip | Via1, 1 x 24 along the finger | 1.535 mA (a quarter of the supply) | 9.6 mA | 16 % |
| gnd | each source strip | ground rail and top bar | Metal2, 0.48 um, leaving at both ends | 0.768 mA (half of a finger) | 0.96 mA | 80 % |
| gnd | top bar | ground rail | Metal2 bar 1.92 um, two side straps 0.96 um | 3.07 mA (half of the supply), 1.535 mA each side | 3.84 mA, 1.92 mA | 80 % |
| gnd | tail switch | ground rail | Metal2, 4.0 um | 6.14 mA (supply) | 8.0 mA | 77 % |

The finger metal of xmtail is 0.16 um of Metal1 with a cut every 0.41 um along its 10 um, so each segment carries at most 0.078 mA of a finger's 1.535 mA (61 % of 0.16 mA). The kit cells' own contacts and strips (the npn13G2 emitter and collector contacts, the resistor contacts) are not included. The terminations, lo_p, lo_n, lo_q_p, lo_q_n, vb_lo, vb_quad, lo_enable and the bases carry no DC current beyond base current and keep the minimum arrays. The gnd pin is labelled on a tie under the ground rail, where the top level takes the supply current off the rail.

The drain and source fingers of the shunt switches are 0.16 um of Metal1. With a cut every 0.41 um along the 5 um finger, each segment carries at most 0.095 mA of the 0.934 mA bound, which is 60 % of its 0.16 mA. The load switch's 20 um fingers have the same cut pitch, so each segment carries at most 0.012 mA of the 0.467 mA of a finger (7 % of 0.16 mA). The load switch's gate (standby), the across switch, the range inverter, the well ties and the LO bases carry no DC current beyond leakage and base current, and keep the minimum arrays.

## navband_bias

The header carries the whole core supply. Its largest figure is 12.34 mA, in the low range at fast_hot and -40 C (`signoff sim signoff/navband_micromixer.toml conv --corner fast_hot --at f_lo=5e9 --at lowgain=1 --at temp=-40,105 -j 2`, idd_ma, with the input stage, quad and bias block extracted, bias layout of commit c521c46), against 10.42 mA at 105 C and 9.06 mA at tt in the high range. The header rows, straps and vias are sized for 12.4 mA, a quarter of it in each of the four rows. The other currents come from an operating point of the block bench at ff, 3.6 V and -40 C (schematic). The vb_lo divider carries 1.2 mA there, bounded at 1.3 mA, and the replica feed on vb_cb is 0.5 mA, which the three legs share, so that each leg carries at most 0.25 mA when the low range opens one of them. The bias block's own ground return is bounded at 2.5 mA.

| Net | From | To | Layer or via | Largest DC current | Capacity | Ratio |
|---|---|---|---|---|---|---|
| vcc | pin | the four source straps | Metal2, 7.85 um | 12.34 mA (core supply) | 15.7 mA | 79 % |
| vcc | vcc riser | each row's sources | Metal2 strap, 2.04 um | 3.1 mA (a quarter) | 4.08 mA | 76 % |
| vcc, vcc_on | each source or drain finger | Metal2 or Metal3 riser | Via1 (and Via2), 1 x 24 along the finger | 0.124 mA (two fingers) | 9.6 mA | 1 % |
| vcc, vcc_on | each finger's riser | its strap | Metal2 or Metal3, 0.3 um | 0.124 mA (two fingers) | 0.6 mA | 21 % |
| vcc_on | each row's drains | Metal4 riser | Metal3 strap, 2.04 um | 3.1 mA (a quarter) | 4.08 mA | 76 % |
| vcc_on | drain strap | Metal4 riser | Via3, 18 x 5 | 3.1 mA (a quarter) | 36.0 mA | 9 % |
| vcc_on | Metal4 riser and bus | pin | Metal4, 7.85 um | 12.34 mA (core supply) | 15.7 mA | 79 % |
| vcc_on | bus | the bias tracks | Metal4 trunk and Metal3 tracks, 1.0 um | 1.6 mA (divider, split and start-up) | 2.0 mA | 80 % |
| vcc_on | mirror source strap | bus | Via3, 2 x 2, and Metal4, 0.8 um | 0.6 mA (mirror) | 1.6 mA | 38 % |
| vb_lo | xr_lo_top and xr_lo_bottom heads | Metal2 riser | Via1, 5 x 1 | 1.3 mA (divider) | 2.0 mA | 65 % |
| vb_lo | head | track | Metal2 riser and Metal3 track, 0.82 um | 1.3 mA (divider) | 1.64 mA | 79 % |
| vb_lo | riser | track | Via2, 5 x 1 | 1.3 mA (divider) | 2.0 mA | 65 % |
| vb_cb | each leg's collector | track | Via1 and Via2, 1 cut each | 0.25 mA (one leg) | 0.4 mA | 78 % |
| vb_cb | mirror and legs | pin | Metal3 track, 0.4 um | 0.5 mA (replica feed) | 0.8 mA | 63 % |
| leg nodes | npn13G2 emitter | resistor head | Via1, 4 x 1, and Metal2, 1.8 um | 0.25 mA (one leg) | 1.6 mA | 16 % |
| leg nodes | diode collector | next resistor head | Metal1, 1.8 um | 0.25 mA (one leg) | 1.8 mA | 14 % |
| leg_d | switch drains | resistor head | Via1, one cut on each of 5 drains | 0.25 mA (one leg) | 2.0 mA | 13 % |
| gnd | tracks | rail | Metal3 tracks and Metal4 trunk, 1.13 um | 1.8 mA (divider and reference) | 2.26 mA | 80 % |
| gnd | Metal4 trunk | rail | Via1 to Via3, 6 x 2 | 1.8 mA (divider and reference) | 4.8 mA | 38 % |
| gnd | rail | pin | Metal1, 3.2 um | 2.5 mA (bias ground return) | 3.2 mA | 78 % |

The header's fingers are 0.16 um of Metal1 with a cut every 0.41 um along their 10 um, so each segment carries at most 0.006 mA of a finger's 0.124 mA (4 % of 0.16 mA). The pmos mirror units, the decision, the sense and the range inverter carry 50 uA or less each and keep single cuts. The gates (standby, pgate, the leg switches), the well ties and the decoupling caps carry no DC current beyond leakage and base current.
