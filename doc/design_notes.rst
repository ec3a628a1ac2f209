Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures name the bench that
gave them (``signoff sim signoff/navband_micromixer.toml BENCH``) and the corner. Since the input
stage and the quad were drawn, every run of the models configuration simulates their extracted
netlists, so "extracted" below means those two blocks extracted and the other three as schematics.
"Schematic" means every block as a schematic (``--schematic``), without estimated wire loads.

Device facts that differ from the plan
--------------------------------------

VBE is lower than planned.
   The npn13G2 with Nx=4 at 0.5 mA has VBE of 0.797 V at 27 C, against the 0.83 V that the plan
   assumed (block_input_stage, tt). The bias replica copies the branch, so nothing had to change
   beyond the numbers.

Current gain is about 45, not several hundred.
   The npn13G2 model gives a beta of about 45 at 27 C, 59 at -40 C and 31 at 105 C at these
   densities. The quad bases draw 17 to 48 uA in total and the common-base device and cascode
   take about 22 uA from vb_cb. The replica feed carries that base current, and the 5 kohm quad
   base resistors of the LO buffer drop 55 to 80 mV, which the vb_quad law was centred with.

Transconductance is below the 1/gm estimate.
   At 0.5 mA and 5 GHz each device's emitter impedance is about 63 ohm, not the 52 ohm of VT/I,
   because of the emitter and base resistance. With 49 ohm emitter resistors the differential
   transconductance is 17.6 mS at tt on the extracted input stage (block_input_stage).

Input stage
-----------

S11 fell to -12.0 dB when hot at low supply.
   At ss, wcs passives, 3.0 V and 105 C the input was 78 - j16 ohm (s11, first cut). VT/IC grows
   26 % from 27 to 105 C at a nearly constant branch current, and the rsil emitter resistors grew
   another 24 % with rsil's TC1 of 3100 ppm/K. The three emitter resistors and their copies in the
   bias replica are now rppd (TC1 of 170 ppm/K), w=10 um and l=1.6 um, 49 ohm. That case reads
   -17.3 dB on the schematic and -14.9 dB extracted (s11, slow_cold at 3.0 V and 105 C, high
   range), and the high-range input spans 46 to 67 ohm over the corners and the two temperature
   ends, against 42 to 78 ohm before. The gain no longer tracks one resistor type, because the
   loads stay rsil, but its spread over the three corners is 0.97 dB extracted (conv).

The extracted pin is 5 to 6 dB worse than the schematic.
   The DC block's bottom plate (53 fF on rf_in) and the pin wiring (10 fF) add a capacitive part
   to the input (s11: -23.7 dB schematic and -18.1 dB extracted at tt, high range). With the
   bottom plate on the pin instead, the extraction put 47 fF on rf and S11 at the tight case
   was 0.1 dB better, which is too small to give up the plan's orientation.

Bias block
----------

A divider to a vb_cb + VBE node does not fit at 3.0 V and -40 C.
   The law's lower node lies above vb_quad there, which leaves about 0.16 V for the device feeding
   it. The negative offset of the law is built into a three-junction stack with a current injected
   into the base of the third junction, so the divider's lower node stays below vb_quad at every
   corner.

The pmos reference sink reached 1.60 V collector-emitter.
   At ff, -40 C and 3.6 V the pmos diode's gate sits 0.7 V higher than at ss, -40 C and 3.0 V.
   The cascode on the sink is an sg13_hv_nmos, gate on vb_cb, which takes any drain voltage. Its
   gate needs vb_cb before the mirror conducts, so a 150 kohm start-up resistor feeds vb_cb.

With iref absent and the LO running the common-base device reached 1.66 V.
   The LO buffer was biased from vcc alone, so it kept switching the quad on the trickle current,
   and the quad emitters rode the LO crests (vce, iref_on=0, f_lo=4.75 GHz, slow_cold at 3.6 V and
   105 C). vb_quad also rose 0.13 V without iref, because the iref-derived part of the stack
   offset went away while vb_cb fell 0.15 V. The LO tail now returns through an sg13_hv_nmos
   switch driven by lo_enable, and a 60 kohm pull-down on vb_quad is turned on when iref is
   absent.

A slow enable let iref at a fraction of 200 uA overstress the cascode.
   The first enable was the mirror copy itself, a 10 uA pmos into 300 kohm with 0.15 pF, driving
   the tail switch directly and the pull-down through a weak inverter. The tail conducted from
   about 12 % of iref while the pull-down was still on, and the cascode reached 1.559 V with iref
   held at 25 uA, and 1.606 V for 120 ns when iref was removed in 1 ns (vce and a step of iref,
   fast_hot at 3.6 V and 105 C). The mirror copy now feeds a sensing inverter with a strong pmos
   and a second inverter drives lo_enable from rail to rail, so the LO turns on at 25 to 50 % of
   iref and one decision sets both the tail and the pull-down. The worst collector-emitter
   voltage is 1.445 V with iref at 0, 15 or 30 % and the LO running (vce), 1.49 V when iref is
   removed in 1 ns (iref_step), and 1.456 V with iref absent and the LO off (powerup). The LO tail
   turning on in one step pulls the quad bases down through the coupling caps for a few
   nanoseconds, which puts 1.47 V on the quad when iref arrives late (powerup, fast_hot at 3.6 V
   and -40 C). This enable was later replaced by a sense at the iref pin (entry "iref removed
   with the LO above nominal reached 1.501 V" below).

A 20 ns supply edge put 2.82 V on the LO pair.
   The bias followed the 1 us ramps of powerup quasi-statically, so its settling read 0 ns. On a
   20 ns edge (startup) three groups were overstressed while the references lagged vcc: the LO
   pair (2.82 V), because vb_lo charged the 7.6 pF of LO input coupling through 2 kohm; the
   common-base device (2.31 V), because vb_cb waited about 100 ns for the pmos loop while the quad
   bases rose; and the quad (1.83 V), because vb_quad lagged its collectors. The vb_lo divider is
   now 270 ohm over 2.83 kohm with 4 pF to vcc. The decoupling of vb_cb is split equally between
   vcc and gnd, and that of vb_quad 0.61 pF to vcc and 0.74 pF to gnd, so each takes a share of a
   fast edge. More of vb_quad's decoupling to vcc overstressed the common-base device when hot,
   and less overstressed the quad when cold. The worst is now 1.496 V (startup, slow_cold at 3.6 V and -40 C) and
   the bias settles within 45 ns (slow_cold at 3.0 V and 105 C). The divider costs 1 mA of supply current.

Decoupling to vcc brought supply ripple into the RF path.
   With the vcc halves of the decoupling tied straight to vcc, 10 mV of supply ripple at
   5.15 GHz reached the IF load as 7.9 mV differential at tt, because vb_cb carried the ripple
   into the common-base emitter. Each vcc-side cap now has 2 kohm of rppd in series, which keeps
   1.4 ns against the 20 ns edge and leaves about 1 mV at the IF (ripple).

A supply edge faster than 20 ns still overstresses the LO pair.
   At 10 ns the LO pair reaches 1.84 V and at 5 ns 2.26 V (startup with a shorter edge, ss, wcs,
   3.6 V, -40 C), because vb_lo cannot follow faster with 4 pF to vcc against 7.6 pF of LO input
   coupling. The supply must rise in 20 ns or more, which the README gives as an operating
   condition.

vb_quad is not held within 50 mV of its law at every crossing.
   The law's offset is now -20 mV (finding 12 below). Over the three corners and the four supply
   and temperature crossings the error lies between -64 and +41 mV, and at the five crossings of
   doc/crossings.md between -66 and +41 mV, so the hot 3.6 V low-range cases lie outside the
   plan's 50 mV. The rows that the law serves (vce_max, range_switch_vce, the no-iref rows) are
   met there. This case is listed in signoff/pending. With the standby header, make crossings at
   884fe26 puts the error between -64.8 mV (ff, wcs, 3.6 V, 105 C, low range) and +40.3 mV (ff,
   bcs, 3.0 V, -40 C), and the low range at ss, wcs, 3.0 V, 105 C now reads -53.7 mV.

The supply-edge bench failed its operating point in CI.
   startup gave no value at tt, -40 C, at 3.0 and 3.6 V in the first CI run: with vcc at 0 V and
   iref already flowing, gmin and source stepping and the transient fallback all failed, although
   earlier runs of the same cases had converged. The bench now starts its transient with
   uic, every node at zero as in a chip without supply, and all twelve runs converge (startup).

The bias bench failed its operating point at 3.6 V and 105 C.
   block_bias hung its quad stand-in from vcc without loads, and once vb_quad moved down the
   stand-in's collector-emitter voltage passed the model's 1.6 V limit, where ngspice finds no
   operating point. The stand-in now has the quad's loads.

Gain range and IF
-----------------

High-range input P1dB is -12.31 dBm at slow_cold.
   The stretch row asks for -12 dBm. A run that kept every internal node (slow_cold, RF at -30 and
   -12 dBm) split the compression at -12 dBm into 0.74 dB in the input stage, 0.18 dB at the quad
   and 0.18 dB in the IF buffer. The input stage compresses first when cold because VT/IC is then
   small next to the emitter resistor, so the micromixer works closer to class A and its branch
   clips when the signal current passes the bias current. Three attempts were recorded
   (compression, extracted core where noted):

   1. Replica feed raised from 8 to 9 units (branch current +12.5 %): -12.67 to -12.40 dBm
      (schematic), but fast_hot fell to -9.77 dBm and the IF followers reached 1.52 V (vce,
      slow_cold at 3.6 V and 105 C).
   2. Back to 8 units, vb_quad 70 mV lower, which moves the stack split towards the quad, whose
      base-collector junction was 0.57 V forward at -12 dBm against 0.02 V on the common-base
      device: -12.50 dBm (schematic).
   3. Both, with the IF followers' collector resistor at 220 ohm: -12.27 dBm on the schematic and
      -12.31 dBm extracted.

   A fourth attempt, after the overdrive and gain-tracking repairs below, met the row (entry
   "High-range input P1dB reaches -11.76 dBm at slow_cold").

   A further step needs more bias current when cold or a larger share of 1/gm in the branch
   resistance, and the second works against the S11 fix above.

The IF followers reached 1.52 V.
   The branch current rise of attempt 1 lowered the IF nodes, and with wcs loads at 105 C the
   IF swing at -12 dBm adds on top. The followers' shared collector resistor is now 220 ohm, and
   the worst collector-emitter voltage with signal is 1.40 V (vce, slow_cold at 3.6 V and 105 C)
   and 1.47 V while the range toggles (range_switch). The followers' own cascodes (entry "RF at
   -10 dBm put 1.54 V on the IF followers" below) later replaced the shared resistor.

The LO amplitude leaves its window at two crossings.
   The amplitude follows the tail current, which is set by vb_lo less a VBE over an rsil tail, so
   it grows with vcc and falls when cold. It spans 0.238 V (ss transistors, bcs passives, 3.0 V,
   -40 C) to 0.354 V (ff transistors, wcs passives, 3.6 V, 105 C) against the plan's 0.25 to
   0.35 V (block_lo_buffer, doc/crossings.md), a spread of 1.49 against a window of 1.4, so no
   centring fits both ends. Gain, IF margin and collector-emitter voltage hold at both crossings.
   This case is listed in signoff/pending. The limiting preamplifier added later (entry "The LO
   drive at the quad followed the LO level") narrowed the span to 0.248 to 0.348 V.

Overdrive, LO level and gain tracking
-------------------------------------

Figures below come from ``signoff sim signoff/navband_micromixer.toml BENCH`` (or
``benches/crossings.toml`` where a crossing is named) with the input stage and quad extracted and
the other three blocks as schematics.

RF at -10 dBm put 1.54 V on the IF followers.
   The followers' collectors shared one 220 ohm drop below vcc, while the IF nodes swung from 2.24
   to 3.14 V (vce, slow_cold at 3.6 V and 105 C, high range, RF at -10 dBm). Each follower now
   has its own npn13G2 cascode with its base on vcc, matched to the follower, so the follower's
   collector-emitter voltage is vcc less its own base and does not take the IF swing on top of a
   fixed drop. The same case reads 1.346 V, and the overdrive row (RF at -10 dBm, LO at -5 and
   0 dBm, both ranges, -40 and 105 C) reads 1.333 V at slow_cold, on the quad.

The followers still reach 1.86 V at -5 dBm.
   At RF -5 dBm the class-AB branch currents rectify, so the mean IF node falls 0.85 V below the
   load common mode and swings another 0.67 V on top (vce, slow_cold at 3.6 V and 105 C, high
   range). With its collector one VBE below vcc the follower then sees 1.86 V in the trough and
   about 0.5 V at the crest, and no fixed collector level serves both. A collector that follows
   the IF node (a level-shifted cascode base) or a clamp on the IF swing would be the next step.
   The absolute maximum RF input is therefore not yet -5 dBm.

iref removed with the LO above nominal reached 1.501 V.
   The LO tail was enabled by a 10 uA mirror copy into 300 kohm, which followed the pmos mirror's
   slow collapse, so the LO ran on for about 25 ns while vb_cb fell and vb_quad rose (iref_step,
   slow_cold at 3.6 V and -40 C, LO at 0 dBm). iref is now sensed at its own pin by an npn13G2
   copy of the pmos reference sink into 40 kohm, held under 1 V by an sg13_hv_nmos cascode on
   vb_cb, and three inverters drive lo_enable and the vb_quad pull-down. The LO tail opens 2 ns
   after iref starts to fall. The same case reads 1.318 V at LO 0 dBm and 1.321 V at -5 dBm, which
   is the stress with the signal running before the step. With 50 fF more on the sense node (a
   local edit, not kept) the -5 dBm case reads 1.376 V, on the quad. That difference comes from
   the IF phase at the moment the LO stops, because the IF node steps up by up to 0.17 V when the
   quad stops commutating, and 1.5 ns later falls on another part of the 6.7 ns IF period.

The first sensing inverter sat mid-rail at ff and 105 C.
   With a 4 um pmos against a 1 um nmos its threshold was 1.9 V at ff, 3.6 V and 105 C, where the
   sense node sat at 1.92 V with iref present. The inverter's output stood at 1.40 V, lo_enable was
   low and the conversion gain read -56 dB (conv, fast_hot). The sensing inverter now has an 8 um
   pmos against a 1 um by 2 um nmos, so it switches just past the pmos threshold below vcc, and
   its output is at least 2.97 V with iref present at both supply and temperature ends at ss and
   ff.

The preamplifier reached 1.48 V on a 20 ns supply edge.
   Its tail follows vb_lo, which lags a fast edge, while its collectors follow vcc through 300 ohm
   (startup, slow_cold at 3.6 V and -40 C). A shared 150 ohm rsil now takes 0.15 V of common mode
   off the two loads, and the output tail is 1.16 kohm to keep 0.30 V at the quad (block_lo_buffer,
   tt). The case still reads 1.489 V on the preamplifier with the enable below, and 1.402 V with
   an enable ten times slower, so the stress comes from the tail turning on while vb_lo lags.

The LO tail switched on in one step when iref came late.
   The 2 um pmos that drives lo_enable turned the 80 um tail switch on within about a nanosecond,
   and the step of the LO pair's common mode pulled the quad bases down through the coupling caps,
   which put 1.473 V on the quad (powerup, fast_hot at 3.6 V and -40 C). With a 1 um by 8 um pmos
   the quad read 1.375 V, but the common-base device then reached 1.525 V on a 20 ns edge with
   iref present (startup, fast_hot at 3.6 V and 105 C), where the faster kick had held vb_quad down
   while vb_cb lagged. A 1 um by 2 um pmos gives 1.402 V and 1.460 V in these two cases.

The LO drive at the quad followed the LO level.
   The single LO pair did not limit hard at -5 dBm, and the amplitude at the quad grew 12 % from
   -8 to 0 dBm (block_lo_buffer, tt, 4.75 GHz). A preamplifier pair with 300 ohm rsil loads and a
   1 mA tail now drives the output pair, which switches fully from -8 dBm up. The amplitude is
   0.30 V at tt as before, and from -8 to 0 dBm it is 0.252 to 0.260 V at slow_cold and 0.336 to
   0.350 V at fast_hot (4.75 and 5.75 GHz). At the crossings it spans 0.248 V (ss, bcs passives,
   3.0 V, -40 C, 5.75 GHz) to 0.348 V (ff, wcs passives, 3.6 V, 105 C, 4.75 GHz), so the lower end
   is still 2 mV outside the plan's window. The buffer draws about 0.9 mA more.

   Over the LO range of -8 to -2 dBm the high-range gain is 13.91 dB at slow_cold with -8 dBm and
   14.95 dB at fast_hot with -2 dBm, and the low-range gain 6.21 and 7.07 dB (conv, 4.75 and
   5.75 GHz). LO-to-IF isolation at tt, worst of 10 samples, is 50.96 dB at -8 dBm and 56.95 dB at
   -2 dBm (isolation, 4.75 GHz), because the LO line at the load no longer grows with the LO
   level.

The low range's sum product came within 17.4 dB of the IF line.
   The low-range shunts cut the differential load to about 275 ohm and moved the 0.2 pF pole of
   the quad to about 2.9 GHz, so the 9.65 GHz sum product reached the load (conv, ff, 3.0 V,
   -40 C, bcs passives, low range, f_LO 4.75 GHz). The IF buffer now carries 0.3 pF across the IF
   nodes, as two antiparallel halves. The margin at that crossing is 24.0 dB (51.4 dB at 5.75 GHz),
   and 28.6 dB at fast_hot with the LO at -2 dBm.

The high-range gain spread 3.6 dB over the crossings.
   Since the emitter resistors became rppd, the gain follows rsil's corner and its temperature
   coefficient, and the crossings that pair slow transistors with bcs passives and fast with wcs
   spread it from 13.58 to 17.13 dB (conv, high range, 5.15 GHz). Two attempts were recorded
   (conv at the three corners and the five crossings, 5.15 GHz, high range):

   1. The pmos reference sink degenerated with 5.3 kohm of rsil in place of rppd, so the branch
      current follows the inverse of the loads: 14.39 to 16.41 dB over the three corners and the
      two extreme crossings, but S11 at ss, wcs, 3.0 V and 105 C rose to -13.49 dB (s11) because
      the branch current falls 19 % when hot. Not kept.
   2. The 0.3 pF across the IF nodes above. The pole at the IF then lies at about 270 MHz at tt
      and moves with the rsil load, so the loss at 150 MHz grows where the load grows. The gain
      spans 13.09 dB (ss, 3.0 V, -40 C, bcs passives) to 15.00 dB (ff, 3.6 V, 105 C, wcs
      passives), 1.92 dB over the three corners and five crossings, at 1.1 dB less gain. S11 at
      ss, wcs, 3.0 V and 105 C stays at -14.91 dB. This is the design.

High-range input P1dB reaches -11.76 dBm at slow_cold.
   A fourth attempt on the stretch row, after the three recorded under the P1dB entry: with the IF followers cascoded and
   0.3 pF across the IF nodes the compression bench reads -11.76 dBm at slow_cold, -10.43 dBm at
   tt and -8.72 dBm at fast_hot, against -12 dBm, so the row is met at the three corners. No run
   separated the share of each change.

Three collector-emitter rows stay above 1.45 V.
   The rows were run at slow_cold and fast_hot, each with its own supply, temperature, range, LO
   and RF cases, and the sequencing cases again at the three corners in both ranges (make
   sweep-sequencing, runs/sequencing.csv). The worst figures are below. Every row holds 1.5 V, and three do not reach the
   1.45 V that the later drawing of the remaining blocks needs. The supply-edge cases sit between
   two opposite needs of the LO enable's turn-on speed (entries above), and the iref-absent case is
   the static stack split without iref, where a stronger vb_quad pull-down moves the stress onto
   the common-base device.

   .. list-table::
      :header-rows: 1

      * - Row
        - Worst
        - Where
      * - vce_max
        - 1.376 V
        - fast_hot, -40 C, high range, quad
      * - overdrive_vce
        - 1.388 V
        - fast_hot, -40 C, high range, LO at -5 dBm, quad
      * - range_switch_vce
        - 1.376 V
        - fast_hot, -40 C, into the high range
      * - no_iref_lo_vce
        - 1.443 V
        - fast_hot, 105 C, low range, iref absent, LO at 0 dBm
      * - iref_step_vce
        - 1.443 V
        - fast_hot, 105 C, low range, quad
      * - powerup_vce
        - 1.402 V
        - fast_hot, -40 C
      * - no_iref_vce
        - 1.472 V
        - fast_hot, 105 C, low range (1.456 V in the high range), quad
      * - startup_vce
        - 1.495 V
        - slow_cold, -40 C, low range, LO preamplifier (1.489 V in the high range, 1.460 V at
          fast_hot, 105 C, on the common-base device)

RF overdrive beyond -10 dBm.
   The largest collector-emitter voltage at 3.6 V is on the IF followers above -8 dBm of RF. With
   the LO at -2 dBm it is 1.459 V at -8 dBm, 1.692 V at -6 dBm, 1.819 V at -5 dBm and 2.540 V at
   0 dBm, each at slow_cold, 105 C, high range (make sweep-overdrive, runs/overdrive.csv, every
   corner, both ranges, -40 and 105 C). The absolute maximum RF input is therefore -8 dBm, and the
   -5 dBm aimed at is not reached. A follower collector that follows its IF node, split between
   the follower and its cascode, or a clamp on the IF swing would be the next step.

Model
-----

The suggested model fault did not move a model row.
   A low-range bias leg that never switches out moved iip3_low only from 5.6 to 2.7 dBm at tt,
   above the -3 dBm limit. The planted circuit fault for the model is instead the IF followers'
   pull-downs drawn ten times too long, which leaves the followers near 0.09 mA and fails iip3_low
   at tt (-4.8 dBm) and slow_cold (-6.0 dBm). Pull-downs five and six times too long
   keep iip3_low above the limit (-0.7 and -2.0 dBm at slow_cold), and one starved follower gives
   -0.4 dBm. At fast_hot the fault first went uncaught (entry below).

The model's IIP3 lay 1.1 to 2.3 dB above a transistor two-tone.
   At tt the model printed 1.19 dBm (high range) and 5.49 dBm (low range) against -0.18 and
   3.69 dBm from the transistor two-tone (twotone, two tones at -26 dBm each, 140 and 160 MHz
   above a 5 GHz LO, extracted core). Two block runs at tt located the gap. The input stage's
   differential branch current, with tones through one 50 ohm source, gives an intercept of
   2.35 dBm with the LO at rest and 2.31 dBm with the LO running, against 2.42 dBm from the single
   tone fit, so the input stage was not the cause. The whole chain fitted from single tones at
   rising power gives 0.63 dBm against -0.18 dBm from two tones, so a single-tone fit reads this
   chain's intercept about 0.8 dB high. The quad held
   switched without the LO, driven by a constant branch current, read the output side's
   intercept at 7.28 dBm (referred to the input), where 4.3 dBm was needed to reach the
   transistors. The model now takes both stages from two-tone runs at the transistor bench's
   level. The input stage gives its complex linear and cubic coefficients from its products, and
   the quad, loads and IF buffer, with the LO running through the LO buffer, are driven by every
   line of the input stage's branch currents up to second order (the class-AB mean, the 20 MHz
   beat and the second harmonics), so the quad's conversion follows the branch current as in the
   mixer. The cascade adds the two stages' products with their phases. The table gives the
   result (model, and twotone at -26 dBm a tone, extracted core).

   .. list-table::
      :header-rows: 1

      * - Corner
        - High range, model
        - High range, twotone
        - Low range, model
        - Low range, twotone
      * - tt
        - 0.28 dBm
        - -0.18 dBm
        - 3.88 dBm
        - 3.69 dBm
      * - slow_cold
        - -0.72 dBm
        - -1.32 dBm
        - 3.16 dBm
        - 2.93 dBm
      * - fast_hot
        - 1.62 dBm
        - 1.29 dBm
        - 4.88 dBm
        - 4.77 dBm

   The quad's running conversion is what closed the gap. With the quad held switched the high
   range read 1.19 dBm at tt, and with the LO running it reads 0.28 dBm. Removing the class-AB
   mean, beat and second harmonics from the conversion deck's drive moved the conversion side's
   own intercept at tt from 4.59 to 4.06 dBm and turned its products by 27 degrees, but moved
   the cascade by less than 0.01 dB there. The transistor bench's third-order product rose 2.98
   to 3.16 dB per dB between -26 and -20 dBm at every corner and range, and 10 ns of settling in
   place of 5 ns moved its tt high-range figure by 0.05 dB.

The model's P1dB lay 1.5 to 2.3 dB above the compression bench's.
   The model printed -9.34, -9.97 and -8.07 dBm at tt, slow_cold and fast_hot against -10.88,
   -12.31 and -9.66 dBm from the compression bench. Its output stage was the quad held switched, with the class-AB mean as a constant branch
   current and the IF swing as an ideal current. The model now drives the quad, loads and IF
   buffer with the LO running, at the compression bench's six powers, by the mean, fundamental
   and second harmonic of each branch current that the input stage gives at that power. Read
   against the pin voltage as the compression bench reads it, the model gives -10.81, -12.16 and
   -9.60 dBm at tt, slow_cold and fast_hot against -10.88, -12.31 and -9.66 dBm from the
   compression bench (model, and compression with the core extracted). Against the available
   power the model reads -10.68 dBm there, because the pin's share of the EMF rises as the input
   stage compresses.

The model found no operating point for the planted IF pull-down fault at fast_hot.
   With the followers starved near 0.09 mA, the static-phase deck's operating point failed at
   one LO phase through gmin and source stepping, and the transient operating point stopped on
   a time step too small, so the model exited with an error and the fault's row read no value.
   The LO deck, which solves the whole chain, converged. It now writes its operating point and
   every node over its LO period, and each block deck starts from them through .nodeset: the
   static phases from the LO instant of the first phase, the input stage and the conversion deck
   from the chain at rest. A deck that still fails stops the model as before. With the fault,
   iip3_low now reads -6.14, -7.52 and -4.85 dBm at tt, slow_cold and fast_hot (model), so the
   fault's row fails at every corner.

The conversion deck found no operating point at fast_hot in the low range.
   After the LO preamplifier and the IF followers' cascodes were added, the low range's two-tone
   conversion deck failed its operating point at fast_hot through gmin and source stepping and
   the transient operating point, with or without the chain's node voltages as a start, and with
   an ideal sink in place of the 100 kohm feed of the branch currents. The deck held the bias
   block, LO buffer, quad and IF buffer without the input stage, while the whole chain with the
   input stage solves there. The deck now holds the whole chain with the input stage at rest as
   the quad's source, and draws the lines of the branch currents, and the shift of their mean
   from rest, from the quad's emitters beside it. The model then reads every figure at the three
   corners (model): high-range IIP3 -0.45, -1.71 and 1.08 dBm at tt, slow_cold and fast_hot, and
   low-range IIP3 3.62, 2.82 and 4.76 dBm, against -1.56 and 1.23 dBm (high) and 3.05 and
   4.94 dBm (low) from twotone at slow_cold and fast_hot.

The model took 7 minutes a corner on one thread.
   Each range added a two-tone input-stage run and a two-tone conversion run of 55 ns each, and
   the high range six single-tone conversion runs of 23 ns, all at a 1 ps maximum step with every
   node of the chain stored (394 to 451 s, ``signoff sim signoff/navband_micromixer.toml model
   --corner C -j 1``). The tone decks now run at 2 ps, the compression decks at 4 ps and the
   input stage's single-tone runs at 400 points over four RF periods, each transient saves only
   the vectors it reads, and the -18 dBm compression power was dropped because P1dB lies between
   -14 and -5 dBm at every corner. A corner takes 160 to 175 s, and no figure moved by more than
   0.03 dB at tt, slow_cold or fast_hot. The twotone bench takes 2.0 to 2.3 minutes a run.

A save before reset is lost.
   ngspice's ``reset`` clears the save list, so a ``save`` placed ahead of it leaves every node
   stored in the next transient. The input deck names its vectors after each ``reset``, and a
   test holds each transient's saves to what its ``linearize`` reads.

Layout and extraction
---------------------

The quad's transimpedance falls to 252 ohm at the cold crossings with bcs passives.
   The row on the quad alone was first proposed at 300 ohm from the three corners (327 to 381 ohm,
   block_quad). The crossings gave 254 ohm (ff, bcs, 3.0 V, -40 C) and 252 ohm (ss, bcs, 3.0 V,
   -40 C), where the rsil loads are 32 % below typical, while the mixer's gain there is still
   13.5 dB (conv). Before the row landed its limit was set from the gain budget instead: 10 dB
   with 16 mS of transconductance and 0.9 in the IF buffer needs about 220 ohm, so the row holds
   250 ohm.

The quad's transimpedance falls below 250 ohm at the cold crossings with bcs passives.
   The quad bench had stood in for the IF buffer with followers on a shared collector resistor
   and no IF filter. It now loads the quad with the IF buffer itself, and the 0.3 pF across the IF
   nodes takes the transimpedance at 150 MHz to 238.6 ohm (ss, bcs passives, 3.0 V, -40 C) and
   239.9 ohm (ff, bcs passives, 3.0 V, -40 C), against 250 ohm (block_quad). It is 287.8 ohm at
   slow_cold and 315.1 ohm at tt. The mixer's high-range gain at the first crossing is 13.09 dB
   (conv), so the gain budget from which the 250 ohm came still holds there.

Vias and straps of the drawn core ran over the kit's DC current limits.
   The first drawing sized its wiring by geometry alone. Against the limits of the kit's technology
   LEF (0.4 mA a Via1 to Via4 cut, 1 mA/um of Metal1, 2 mA/um of Metal2 to Metal5), each IF node
   passed one Via2 cut, the xr_common feed passed two cuts, xq1, xq2 and xq4 collected through
   single via stacks and xq_d's collector strip was the npn13G2 cell's 0.44 um of Metal1. The
   largest branch current is 0.934 mA, in the low range at fast_hot (conv, branch_b_ma, extracted).
   A quad device carries a whole branch while the LO is held, and xr_common carries up to both,
   which put those paths at 210 to 235 % of the limit. Checking every path at the same bounding
   currents turned up more: the input stage's gnd strap was 0.5 um of Metal1 (374 % with both
   branches), the load_cm strap was 0.26 um of Metal1 (360 % with one branch), the xr_common riser
   and the vcc rail were 0.6 um of Metal3 (156 % with both branches), and each shunt switch's 0.16
   um drain finger was tapped at one point 1.2 um from its end (440 % in its upper segment). Both
   layout scripts now hold the branch current as a constant, bound every other current by it (one
   branch for a device, an IF node, a load or a shunt, two for xr_common, vcc and gnd), and compute
   each via count and strap width from it with a margin of 1.25, so every path runs at 80 % of its
   limit or less. The quad's collector strips and xq_d's are widened to 1.17 um over their whole
   length, the gnd strap to 2.34 um with the gnd pin on it, the switch fingers carry a via column
   along their whole length, and the switch sources rise to the vcc rail on Metal3. The wiring
   capacitance rose from 107.3 to 108.2 fF on the input stage and from 256.3 to 261.7 fF on the
   quad (pex, navband_core), mostly on vcc, the shunt nodes and load_cm. rf_in gained 1.1 fF and
   the IF nodes 0.6 fF each.

The latch-up measurement counted the npn13G2 rings as substrate ties.
   layout/rules.py took every Activ area under pSD as a tie, which includes the uncontacted Activ
   ring that each kit npn13G2 cell carries. LU.b then read 2.1 um in both cells and would have
   passed with every ptap1 removed. A tie now counts only where a contact lies under Metal1 that
   reaches the gnd label of the top cell through the via stack. LU.b reads 13.7 um on the input
   stage and 9.98 um on the quad against the 20 um limit, and a test case with an uncontacted ring
   alone fails the measurement.

Resistor body capacitance sits on floating nodes in the extraction.
   Magic puts the substrate capacitance of each rsil and rppd body on a node of its own
   (``Rfloat ... 1e15``): 181 fF on seven nodes in the quad and 12.4 fF on five in the input
   stage. The kit's r3_cmc resistor models, which the extracted netlist instantiates with their
   default postsim=0, carry the same body capacitance at their two terminals (90 aF/um2 and 25
   aF/um of perimeter, 40 fF for a 2 x 172 um rsil against Magic's 42 fF). So the simulated netlist
   holds that capacitance once. A run that added Magic's floating capacitance at the resistor ends
   as well, which counts it twice, moved the quad transimpedance by 1.1 % and the extracted S11 by
   0.02 dB (block_quad and block_input_stage).

The planted circuit fault moved out of the quad.
   The first cut's fault patched the quad's schematic. The quad is now simulated from its layout,
   so a schematic patch no longer reaches the benches. The circuit fault now takes both quad-base
   coupling caps from one LO collector in the LO buffer, which stays a schematic.

Simulator notes
---------------

Every operating point of the HBT blocks converges only through gmin stepping, with the kit's
"temperature limiting function received NaN" note from self-heating, and the r3_cmc resistors warn
of vmax during the stepping. The converged points agree with hand values at every corner.

Benches and records
-------------------

A row could not set the RF or LO level of a deck.
   signoff refused rf_dbm and lo_dbm in a row's conditions ("never uses {lo_dbm}"), because the
   level appeared only inside expressions of benches/mixer_bench.inc. Each deck that takes a level
   now names it in a line of its own (rf_drive_dbm and lo_drive_dbm), which the include repeats
   for the decks that set none.

The recorded tables said they were made with uncommitted changes.
   The recorder took the state of the whole tree, so the tables that earlier sweeps of the same
   run had just rewritten in runs/ counted as changes (sweeps at 1446c37 and c4e3ed1). The
   recorder now leaves runs/ out of that state. Those records had no other change, and their
   tables were rewritten from the same runs with the plain commit.

The sequencing sweep found no run for iref_step.
   Since iref_step_vce runs at LO -5 and 0 dBm, every run that signoff made names lo_dbm, while
   the sweep looked for points without it. The sweep names both LO levels for iref_step and the
   iref-absent stress, and the table, rewritten from the same runs, gives the LO level of each
   line.

The overdrive sweep would have run every vce row at each RF level.
   A condition that the sweep does not name keeps each row's own values, so iref_on and f_lo of
   no_iref_lo_vce multiplied the runs about fourfold. The sweep pins every condition of the vce
   rows, so that they share one run a point.

The two-tone bench held its own copy of the bench sources.
   It is now benches/mixer_bench.inc with the second tone in series turned on, and reads the same
   IIP3 as before at tt (twotone).

The sequencing sweep found none of the supply-edge points with the signals.
   The sweep at fe76e15 named lo_dbm for startup_signals but not rf_dbm, which its row pins, so
   every run that signoff made carried rf_dbm and the table marked all 24 points "signoff ran no
   such point". The call names rf_dbm, a test holds every call of the stress sweeps to the
   conditions of a row of its bench, and the sweep was recorded again at 0a3a362.

The walking posts took a subcircuit's parameters for a port.
   With the top level's port wiring given as a subcircuit parameter (params: port_wiring=1), the
   netlist reader of the vce post counted "params:" as a tenth port, and the first extracted run of
   startup_extracted stopped with "xdut has 9 nodes, navband_micromixer has 10 ports". The reader
   ends the port list at "params:".

The extracted supply-edge sweep ran a copy of the supply-edge deck.
   startup_extracted.sp repeated startup_signals.sp with the port wiring set to 0 and the
   floorplan's routes added. startup_signals takes extracted_cells, which does both, and the sweep
   runs it from benches/extracted.toml; at slow_cold, 105 C, high range, LO at -5 dBm it gives
   1.2647 V, the figure that runs/startup_extracted.csv holds from the separate deck at fe76e15.

Run times
---------

The timings below are wall-clock times on 8 cores of this machine. The per-run times are means
over the runs of one ``signoff sim`` with ``-j 8``.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - one conv run (25 ns at 2 ps steps, extracted core)
     - about 16 s
   * - one vce run at full iref (11.7 ns at 1 ps steps; 25 ns before)
     - about 42 s with eight runs on the machine, 85 s at 25 ns
   * - one iref_step run (40 ns at 5 ps steps; 80 ns before the IF node hold, 120 ns before the
       standby state)
     - about 19 s at 40 ns and 34 s at 80 ns, eight runs on the machine
   * - one iref_ramp run (300 ns at 10 ps steps)
     - about 120 s
   * - one leakage run (35 ns at 2 ps steps, extracted core)
     - about 11 s alone, 35 s with eight runs on the machine
   * - the model at one corner, one thread
     - 160 to 210 s
   * - one twotone run, both levels at 2 ps
     - about 64 s
   * - one compression run, six powers at 2 ps
     - about 103 s
   * - the five crossings of ``make crossings`` (``-j 6``)
     - 8 min
   * - the sweeps of ``make sweeps`` (``-j 6``), with the crossings
     - about 80 min

CI ran over the 20 minutes aimed at.
   Two clean-clone runs of d40aa31 and 7c66580 took 23.5 and 26.7 min, and the models
   configuration of 431c1a9 alone took 22.1 min (1129 s of rows, 195 s of planted faults). Its
   rows added up to 8690 s of one thread: the vce bench's 108 runs 4279 s, iref_step 960 s,
   twotone 793 s, conv 628 s, the model 628 s, compression 532 s and range_switch 525 s. The
   runs start in the order of the rows, and the six twotone runs, the longest after the model's,
   started last and ran 135 s past the others. Four steps took 1943 s off without moving a
   figure that a row judges by more than the noted amounts. Each was compared, run by run, between
   that run of 431c1a9 and ``signoff sim`` runs of the changed decks of 8e375b7 (``-j 8``, before
   the commit). The clean-clone run of f6e1dd1 gave the same row figures as those runs:

   - vce settles 5 ns before its 20 ns window instead of 10 ns (-962 s). Single runs moved by
     -1.3 to +3.1 mV, and the largest figure of each row by at most +0.2 mV, so 10 ns had not
     settled further than 5 ns at the mV level. The step stays at 1 ps.
   - twotone runs at 2 ps (-412 s): the intercept moved by +0.05 to +0.06 dB in the high range
     and by -0.02 to 0 dB in the low range, against the 1 dB goals on the model.
   - compression runs at 2 ps (-222 s): P1dB moved by at most 0.001 dB, since it is a ratio of
     IF lines taken at one step.
   - conv settles 5 ns and runs at 2 ps (-347 s): the gain moved by +0.002 to +0.006 dB, the
     line margin by at most 0.08 dB and the supply current by 0.04 uA.

   The two-tone rows now come first among the project's rows, so that their runs start early.
   The clean-clone run of ``.ci/run`` at f6e1dd1 then took 16.8 min: 810 s of rows and 178 s of
   planted faults.
   Two more steps were tried and not taken: the model's two-tone decks at 4 ps raised its IIP3
   by 0.005 to 0.11 dB at tt and fast_hot, in the optimistic direction on iip3_low (a working
   tree of 431c1a9 with TONE_STEP at 4 ps, ``signoff sim ... model --corner tt,fast_hot``), and
   ngspice's KLU solver took 10 % of the user time off one vce run but failed the operating point
   of 32 of the 108 vce runs.

The disk filled while the benches were compared.
   A vce run keeps every node at 20001 points, 138 MB of waveforms, so the 108 vce runs of one
   run of the models configuration write about 15 GB under its output folder. Three such folders
   kept side by side, with the clean-clone run, filled the free space of this machine after the
   clean-clone run had ended. The comparison folders were deleted. The benches that walk the
   npn13G2 now save only their terminals, 6.4 MB a vce run, and a clean-clone run's build/ holds
   about 1.5 GB.

The standby rows took the CI over 25 minutes.
   With the header the models configuration's rows took 1478 s on 8 cores (a ``signoff run``
   at ef7e80a before the commit), against 1148 s at 8aeb55a: the iref ramp's 12 runs added
   1445 s of one thread, about 120 s each, and they started last. Three steps took time off.
   The iref ramp's row comes first among the project's rows, so its runs start early.
   iref_step runs 80 ns instead of 120 ns, since with the header its stress peaks within 10 ns
   of the step and the core supply is below 0.3 V by 60 ns. The vce runs that start in standby
   (iref absent or at 15 and 30 %, 72 of the bench's 108) take 5 ps steps, since their largest
   stress is under 0.9 V; the runs at full iref keep 1 ps. The rows on the standby with the
   signals running take those vce runs in place of a bench of their own. In a first clean-clone
   run of e01985b, with 2 ps steps and that bench, the rows took 1299 s. The clean-clone run of
   ff2b26e took 1552 s in all, 1266 s of rows and 258 s of planted faults, and its wake runs,
   whose rows stood last, started when the others were ending and ran 108 s on; their rows now
   follow the iref ramp's.
   The clean-clone run of 72baa70 then took 1513 s (1228 s of rows, 258 s of planted faults),
   13 s over the 25 minutes aimed at, and the run of 316ac85 1587 s (1212 s of rows, 307 s of
   planted faults). With the IF node hold every peak of the 24 iref_step cases falls within 5 ns
   of iref's removal, so iref_step runs 40 ns instead of 80 ns: each run takes 19 s instead of
   34 s with eight on the machine, and all 24 figures are the same to 0.1 mV (signoff sim of
   iref_step at the three corners, before the commit). Taking the vce runs that start in
   standby to 10 ps steps was tried and not kept: a run took 8.8 s instead of 9.0 s, since most
   of it is the operating point and the set-up.
   The vce runs at full iref, 36 of them at 1 ps steps and about 85 s each with eight on the
   machine, were the largest share of the rows. They now end one IF period (6.67 ns) after the
   5 ns of settling, instead of one 20 ns common period of LO, RF and IF, because the IF holds near
   its peak for many LO periods. Over the first IF period the largest stress of 16 runs at
   fast_hot (3.6 V, -40 and 105 C, both ranges, LO at -5 and 0 dBm and 4.75 and 5 GHz, RF at
   -10 dBm) was within 0.9 mV of that over 20 ns, and the 8 runs at 5 GHz made again with the
   shorter window gave the same figures to 0.4 mV, in 42 s each instead of 85 s (signoff sim of
   vce, before the commit).
   With the IF buffer extracted and the wiring of the bias block and the LO buffer beside their
   schematics, the clean-clone run of 652c604 took 1623 s in all, 1248 s of rows and 330 s of
   planted faults, still over the 25 minutes aimed at.

The supply edge with the signals took the CI to 41 minutes.
   The clean-clone run of 2676bc2 took 2453 s, 1924 s of rows and 487 s of planted faults. The
   24 startup_signals runs took 1690 s summed over the runs, about 70 s each with eight on the
   machine (100 ns at 5 ps), and the iref ramp's 12 runs 2665 s, about 222 s each. A single iref
   ramp run took 211 s at 0c926ac, without the mirror's gate cap, and 220 s at 2676bc2, with one
   other run beside it, and a single conv run at tt 31 s against the 24 to 28 s above, so this
   machine was slower than when the table above was taken. No step was cut for it.

Standby, first schematic cut (not in this tree)
-----------------------------------------------

With iref absent the IF loads carry no current, so the IF nodes sit at vcc and the common-base
emitter one microamp vbe above ground (0.45 V at 105 C). The quad and the common base then share
about 3.1 V at 3.6 V, and both cannot stay under 1.5 V, whatever the split. The loads therefore
need a switch: in a first cut a pmos (36 to 84 ohm) takes the loads' common resistor off vcc in
standby, and a pmos diode holds the IF nodes about a threshold (0.58 to 0.84 V) below vcc. That
cut was run in plain ngspice decks only: operating points at 3.6 V (tt, ss/wcs and ff/bcs at -40
and 105 C) and a wake-up transient with the LO off, none of them a signoff row.

The operating point failed at 85 and 105 C.
   A switch under the stack's last junction left that junction's emitter and the offset
   resistor's foot without a DC path in standby. The switch moved to the top of the stack,
   between vb_quad and the stack's resistor, so that the stack keeps its path to ground.

The operating point still failed at ss/wcs and 105 C.
   2 Mohm rhigh bleeds from if_p and if_n to ground, meant to give the followers a defined
   microamp, left it without a solution. Without them every corner solved, with the followers at
   1.04 V at most, 17 to 30 uA of standby current, and 34 ns of wake-up. The bleeds were left out.

Standby, second schematic cut (not in this tree)
------------------------------------------------

The second cut followed the standby table of the plan. A sense npn at the iref pin, cascoded from
a bias that needs no iref (an nmos diode on an npn diode and a resistor drop), fed a 64 kohm rhigh
load and a strong-pmos inverter, so the decision tripped near 7 % of iref. The decision opened the
pmos mirror's reference, the split divider at both ends, the offset and start-up resistors, the LO
bias divider and the IF pull-downs, forced the high range, and switched a pmos diode clamp and a
rhigh bleed onto each IF node. A rhigh ladder of about 1 Mohm held vb_quad near 0.6 vcc and vb_cb
one pmos threshold below it, through a class-AB pair of followers whose replicas sit in the ladder.
The trickle was removed and xr_pref shortened to keep the mirror current. Operating points
(plain ngspice, schematics, iref absent) read 8 to 42 uA from 3.0 to 3.6 V, with every npn13G2 at
1.25 V or less. It did not land, for the reasons below, and the tree keeps the design without a
standby state.

Hysteresis in the sense broke the operating point.
   A pmos that shorted part of the sense load in standby, and in a second attempt a pmos that
   lifted the sense node by 5 uA, 1.5 uA and 0.5 uA, each left ngspice without an operating
   point at some corners, with iref present or absent. Without hysteresis every corner solved.

A pmos holding the mirror's gate at vcc broke the operating point.
   With the pmos mirror's gate pulled to vcc by the decision, the active operating point failed at
   most corners. Opening the mirror's reference branch with an nmos in series with its cascode
   solved every corner on the schematics.

The LO buffer's tail reference has no state when its switch is open.
   With the current-source tail of the LO buffer, the reference chain hangs from vcc through
   7 kohm and returns only through the tail switch. Whenever the decision reads standby, during
   the homotopy of an operating point too, every junction of that chain sits at zero current near
   vcc, the kit's self-heating limiter reports NaN, and the vce and iref_step benches found no
   operating point with the core extracted (fast_hot at -40 C, slow_cold at 105 C). With the tail
   switch held on, or with the former resistive tail, the same decks solved. The tail reference
   needs a defined standby path before the standby state can land.

The slow decision let iref removal reach 1.65 V on the cascode.
   iref removed in 1 ns with the LO at 0 dBm and 4.75 GHz (iref_step, fast_hot, 3.6 V, 105 C):
   the sense node, loaded by two 40 um clamp diodes, rose in about 5 ns, and the weak inverter
   then drove every switch gate, so the LO ran on for about 8 ns while the stack offset faded and
   vb_quad rose to 2.85 V. xinput.xq_cc read 1.649 V. Buffering the decision and a clamp on
   vb_quad brought every iref_step case to 1.41 V or less with the former LO buffer.

Opening the loads leaves the IF nodes high on the way out.
   With the loads open and the quad's current dying, nothing pulls the IF nodes down except their
   bleeds, so they stay within a few tenths of vcc for microseconds while vb_quad falls to its
   standby level. A lower standby vb_quad, which the supply edge below asks for, then overstresses
   the quad on iref removal (1.53 to 1.62 V on iref_step). The IF nodes need a standby level that
   is driven both ways, for example from the loads' common node, before the two cases can hold
   together.

A 20 ns supply edge in standby drags the IF nodes down.
   The decision reads standby until the sense has supply, about 35 ns into a 20 ns edge. During
   the edge the vcc share of vb_cb's decoupling lifted vb_cb while rf_in stayed low behind the
   8 pF DC block, so the input stage drew milliamperes through the quad into the IF nodes, which
   only their clamps held up. The IF followers read 2.4 to 2.95 V (startup, every corner). With
   vb_cb's decoupling to vcc reduced to a quarter the input stage still conducted when hot.

Standby, third schematic cut (not in this tree)
-----------------------------------------------

The third cut went back to the second cut's standby levels with the former resistive LO tail, a
600 kohm rhigh keeper in place of the long pmos, and 0.2 pF from vcc onto the sense cascode's gate.
With the core extracted it read 10 to 27 uA in standby (standby bench, slow_cold and fast_hot,
3.6 V, -40 and 105 C), 10 to 43 uA with the LO at 0 dBm and RF at -12 dBm, a wake-up of 25 to 35
ns, 1.41 V at most on iref_step (both ranges) and 1.47 V at most on the startup bench. It did not
land, for the reasons below.

The operating point of the standby cuts was fragile.
   With the current-source LO tail, one iref_step deck (fast_hot, -40 C, core extracted) found no
   operating point with a 0.4 x 10 um pmos keeper into the iref pin or a 600 kohm rhigh keeper,
   and found one with an 820 kohm rhigh keeper. With the resistive LO tail and the 600 kohm keeper
   every schematic corner and every iref_step deck solved, but two wake decks (iref absent, LO at
   0 dBm, 105 C) did not. A standby design needs decks that solve with margin, not by chance.

The decision read standby through a 20 ns supply edge.
   The sense cascode's gate hangs from 1 Mohm, so it rose about 30 ns behind the supply, and the
   mixer spent the edge in standby with its loads open. 0.2 pF from vcc onto that gate lets the
   decision read present within a few ns, and the edge then behaves as in the landed design.

Closing the loads on an unbiased quad put 2.06 V on it.
   On wake-up the decision closes the loads at once, while vb_quad and vb_cb are still at their
   standby levels (the pmos mirror's gate takes about 25 ns to come down from vcc at 46 uA), so
   the IF nodes jump to vcc with the quad emitters near 1.5 V (wake and standby benches, 1.93 to
   2.06 V on the quad, every corner). Closing the loads and the split divider over about 30 ns
   made it worse (2.03 to 2.15 V) and two wake decks lost their operating point. The way in must
   raise vb_quad and vb_cb together before the loads carry the IF nodes to vcc.

The wake row found 1.51 V on the quad before iref steps on.
   The wake bench keeps its run from the operating point on, and at fast_hot, 3.6 V, 105 C its
   largest collector-emitter voltage, 1.510 V on xquad.xq3 and xq4 in the low range (1.503 V in
   the high range), sat in the first picoseconds, at the operating point with iref absent and the
   LO not yet built up, in the design without a standby state. With the header below, that
   operating point has the core unpowered, and wake_vce reads the wake-up itself.

Standby: a header on the core supply
------------------------------------

The standby state in this tree gates the supply rather than each path. A pmos header (2000 um,
3.2 ohm at tt, 3.8 ohm at slow_cold, 27 to 34 mV at 9 mA) sits between vcc and vcc_on, and vcc_on
supplies the bias core, the LO buffer, the quad and the IF buffer. With iref absent the header is
open and all four sit near 0 V, so no npn13G2 of the core carries current or voltage and nothing
can be half on (finding 28). The sense, the decision and the header's gate drive run from vcc. The
sense takes its cascode bias from the iref pin itself, through an nmos diode in series with the
reference diode, so it needs no bias of its own (finding 29) and draws nothing in standby. The
trickle is removed and xr_pref re-centred; the start-up, offset, split and vb_lo resistors hang
from vcc_on and are switched with it (finding 33). The low-range switches lose their supply with
the rest (finding 30), and vb_quad falls with vcc_on (finding 31). The plan's per-path switch
table is not followed, for the reasons of the three cuts above and the entries below. The figures
below are from plain decks of the bias block and from ``signoff sim`` runs of the models
configuration (input stage and quad extracted) on the way to commit ef7e80a; the rows themselves
are in the README.

Closing the quad's load switch from the header's gate put 2.46 V on the IF followers.
   With the load switch on the same slow gate as the header, vcc_on and the followers' collectors
   rose while the IF nodes stayed low behind the still-open loads (standby, fast_hot, 3.0 V,
   105 C). The top level ties the quad's standby pin to gnd, so the loads follow vcc_on. The
   switch is now a closed 34 to 41 ohm in the load path, which the drawing of the remaining cells
   can take out of the quad.

The pmos mirror's sink held the mixer in standby with iref present.
   With its cascode gate on an always-on bias, xq_pref's collector followed the unpowered vcc_on
   down, its base-collector junction took most of iref, and the sense read too little to wake the
   core: a second stable state, found by stepping ngspice's shunt conductance. The cascode's gate
   is back on vb_cb, off in standby, and a 2 Mohm resistor holds the collector at gnd.

The operating point of one s11 case failed with the strong gate pull-up.
   With the header gate's pull-up at 60 um, ngspice found no operating point for s11 at
   slow_cold, 3.0 V, 105 C in the low range (clean-clone run of e01985b), where the 20 um pull-up
   had found one. The s11 deck gives ngspice the active state with .nodeset, and every s11 case
   solves.

ngspice stopped on a 10 ns iref step from standby.
   "Timestep too small" at fast_hot when iref rose (standby bench), first at xq_pref and then at
   the sense device. A 1 kohm base resistor on each of the two devices whose base is on the
   reference diode lets every corner run.

A decision with high-impedance nodes broke the operating point.
   The homotopy from zero ties every node to gnd through a conductance that it then lowers. A
   sense cascode biased by a 1 Mohm chain from vcc and a pmos-mirror sense read as present at
   1e-5 S and flipped back at 1e-7 S, and ngspice found no operating point for s11 at half of its
   cases, with a Schmitt trigger or without. Biasing the sense cascode from the iref pin and
   loading the sense with 16 kohm to vcc (no mirror) gave an operating point for every s11 case.
   With iref absent the homotopy still fails at 105 C, so the decks that start in standby (wake,
   iref_ramp, decision, and vce below full iref) give ngspice the standby state
   with .nodeset; the standby bench starts from zero with uic as before.

A threshold near 10 % of iref let the weak bias overstress the input stage.
   Below about half of iref vb_cb has fallen with iref while vb_quad, set mostly by the split
   from vcc_on, has not, and the common-base pair takes the difference: 1.572 V at 15 % and
   1.490 V at 30 % of iref (vce, fast_hot, 3.6 V, 105 C, LO at 0 dBm, high range), and 1.53 V on
   the iref ramp with the decision at 35 to 48 %. The decision now reads present at 48 to 66 % of
   iref and falls back at 42 to 59 % (decision rows), against the plan's 10 %. A sense load of
   rppd alone put the turn-on at 65 to 73 % when cold; half of it is now rhigh, whose falling
   resistance tracks the detector's falling threshold, and the turn-on at tt and 3.6 V moves from
   57.1 to 57.4 % of iref between -40 and 105 C (plain deck of the bias block).
   Three attempts at a threshold near 10 % are recorded in the next entry; none holds.

A threshold near 10 % of iref does not fit under 1.5 V at 3.6 V and 105 C.
   Three attempts were run with ``signoff sim`` of the vce bench (fast_hot and slow_cold, 3.6 V,
   LO at 0 dBm and 4.75 GHz, RF at -12 dBm, the run started in the active state with
   ``--at standby_start=0``) on working trees of 316ac85, none of them committed:

   1. The sense load's rhigh half lengthened from 3.05 to 28 um (85 kohm in all) and the
      hysteresis resistor from 184 to 370 um: the decision reads present at 8.4 to 14.1 % of iref
      and falls back at 5.9 to 8.7 % (decision, tt, slow_cold, fast_hot). With the law as it is,
      15 % of iref put 1.582 V on the common-base pair (slow_cold, 105 C, high range) and 30 %
      1.491 V: vb_quad rises by about 150 mV as iref falls from 100 to 15 %, because two thirds
      of the stack's offset current (xm_offset, 19.5 uA) is a copy of iref.
   2. As 1, with xm_offset cut to a third (1.3 um), the rest of the offset current from vcc_on
      through a new rppd (321 um at 0.5 um) and xr_offset (164 um), and the split's top resistor
      at 0.90 of its length, fitted by least squares so that vb_quad at full iref stays within
      -27 to +28 mV of the present law over the 24 DC cases (three corners, -40 and 105 C, 3.0
      and 3.6 V, both ranges). 15 % of iref then put 1.510 V on the quad (fast_hot, 105 C), 10 %
      1.519 V, and 30 % 1.482 V.
   3. As 2 with half of the offset current from iref (xm_offset at 1.95 um, the rppd 430 um,
      xr_offset 173 um, the split's top at 0.93): 15 % put 1.509 V on the common-base pair
      (slow_cold, 105 C), 10 % 1.542 V and 7 % 1.566 V.

   The two attempts that re-laid the law only move the stress between the quad and the
   common-base pair. At 10 to 15 % of iref the IF loads carry a tenth of their current, the IF
   nodes sit within about 0.15 V of the supply, and the quad and the common-base pair share about
   3.0 V at their peaks, so no split holds both under 1.5 V; with a threshold near 10 % the
   hysteresis keeps the core on down to 6 to 9 % of iref, where it is worse. The decision stays
   at 48 to 66 % (present) and 42 to 59 % (absent), and standby_threshold stays in
   signoff/pending with these figures.

Two attempts did not hold and are not in the tree.
   A 200 kohm hold from the LO tail's switch node to gnd, meant to give the tail reference a
   path with the switch open, cost the operating point of two more s11 cases (fast_hot, 3.0 V,
   105 C), and was taken out with the LO tail switch tied to vcc_on. A sense load of rhigh alone
   over-corrected the threshold's temperature drift (36.6 % cold against 43.8 % hot at ss) and
   widened its spread over process to 37 to 62 %; half rppd and half rhigh stays.

The first decision took 28 ns and iref removal reached 1.58 V.
   A pmos-mirror sense into 68 kohm discharged slowly, so the core ran on for 28 ns after iref
   left while vb_cb collapsed and vb_quad rose with its fading offset current (iref_step,
   slow_cold, 3.6 V, 105 C). The low-impedance sense node and a pmos detector read absent within
   about 10 ns of the step.

iref removal put 1.54 V on the quad; an IF node hold mended it.
   With iref gone the bias and the quad's current die at once, the IF nodes rise toward vcc_on
   behind their loads, and when the header opens the quad emitters fall with the collapsing
   supply faster than the IF nodes (iref_step, fast_hot, 3.6 V, 105 C, high range: 3.14 V on the
   IF node against 1.96 V on the emitters just before the supply falls). How fast the header's
   gate is pulled up sets the balance between the common-base pair, which wants the supply gone
   early, and the quad, which wants it to fall slowly: with a pull-up of 2, 20, 40 and 60 um the
   worst of the 24 cases read 1.595, 1.543, 1.515 and 1.502 V, the last on xquad.xq3 at fast_hot,
   -40 C (signoff sim runs of iref_step on the way to commit ff1079a, not recorded in runs/).
   The waveforms of that last case (iref_step saving the decision, vcc_on, vb_quad, the IF nodes
   and the quad emitters) put the peak at 13.7 ns, 2.7 ns after iref went and while vcc_on was
   falling through 2.97 V: the LO buffer's collectors fall with vcc_on and pull the quad bases
   down through the 0.5 pF coupling caps, the quad stops conducting, the common-base pair pulls
   the quad emitters down to 1.49 V, and the IF node, with no current in its load, lags at 3.00 V.
   A 1 um nmos (0.45 um long, 0.7 um since the drawn wiring below) from each IF node to gnd, gated by the decision's absent (high in standby, at gnd
   while the core runs), now pulls the IF nodes below the falling supply. A 4 um hold put 1.63 V
   on the IF follower, whose emitter followed its base down while its collector stayed one vbe
   below the supply. Gated by the header's gate instead of absent, the hold stayed on while the
   header closed slowly and the wake-up took 221 ns instead of 135 ns (standby, fast_hot);
   absent turns it off as soon as the decision reads present. iref_step_vce reads 1.372 V at
   most over its 24 cases (tt, 3.6 V, 105 C, LO at 0 dBm, high range; signoff sim of iref_step
   at tt, slow_cold and fast_hot on the working tree of the commit that added the hold).

make crossings stopped twice on the standby design.
   Its vce bench still had the post without --supply, so benches/crossings.py refused to run,
   since its benches must equal the sign-off's; the post now matches. Then the conv deck found no
   operating point at the slow_hot crossing (ss, wcs, 3.0 V, 105 C, high range), as the s11 deck
   had before, and conv now gives ngspice the active state with .nodeset. The gain and supply
   current at the three corners did not move (conv at tt, 14.585 dB and 9.0575 mA).

The header mended the start-up margin at its cause.
   On a 20 ns supply edge with iref present the decision closes the header only once the sense
   has supply, and the weak pull-down on its gate then brings vcc_on up in 20 to 45 ns, so the
   core starts as from a ramp: startup_vce reads 1.335 V (slow_cold, 3.6 V, 105 C), against
   1.493 V before (finding 34). With 50 fF more on vb_cb, vb_quad and vcc_on, which is the LO
   buffer's lo_enable, the largest figures of the three benches at 3.6 V, -40 and 105 C, both
   ranges and the three corners are 1.341 V on startup, 1.366 V on powerup and 1.373 V on
   iref_step, at most 29 mV above the same runs without it (runs/bias_route.csv, schematic, from
   ``make sweep-bias_route`` at commit 29169b1).

A supply edge with the LO and RF running put 1.514 V on the input stage.
   On a 20 ns edge with iref present, the LO at -5 dBm and 4.75 GHz and the RF at -12 dBm, the
   cascode xq_cc reached 1.514 V at slow_cold, 3.6 V, 105 C in the high range with every cell
   extracted (``signoff sim`` of the extracted sweep's deck from benches/extracted.toml at commit d6f616c), and
   1.484 V with the bias block and the LO buffer as schematics (startup_signals at the same
   commit). The startup bench runs with both signals off and read 1.335 V. The mirror's gates tie
   pgate to vcc_on, so pgate rose with the core supply and the mirror stayed off until the 50 uA
   sink pulled it down, about when vcc_on stopped rising. vb_cb, fed by the mirror, lagged at
   1.44 V against 1.53 V, and vb_quad, whose offset current also comes from the mirror, overshot
   to 2.73 V against 2.61 V. A 2 pF cap from vb_quad to gnd held vb_quad back and put 2.0 V on the
   quad in the cold cases, where the IF nodes rise with vcc_on. 0.25 pF from pgate to gnd lets the
   mirror conduct while the supply rises, and xq_cc reads 1.250 V on the schematic and 1.265 V
   with every cell extracted. 0.15 and 0.35 pF read 1.326 and 1.241 V, and 0.5 and 1 pF overdrive
   the mirror, whose surge of input-stage current put 1.36 and 1.66 V on the IF followers (reruns
   of the startup_signals run folders of commit d6f616c with the cap added). wake_vce and
   iref_ramp_vce, which go through the same header, fell from 1.475 and 1.491 V to 1.339 V, and
   the decision run at tt, 3.6 V, 105 C, which had stopped on "timestep too small", completes.
   Over the extracted sweep (runs/startup_extracted.csv, commit fe76e15) the input stage reads
   1.277 V at most, and the largest figure is the LO preamplifier's on the edge itself at -40 C,
   1.461 V at slow_cold, which the LO buffer's schematic puts near 1.30 V. That gap is not
   mended here.

The drawn bias block's standby operating point stopped at slow_cold.
   In the same clean-clone run the block_bias bench gave no value at slow_cold: its third case,
   iref absent, leaves the unpowered core to ngspice's transient fallback, which had found the
   standby state before and stopped on "timestep too small" with the mirror's gate cap. A nodeset
   of the standby state did not help. That case now reaches standby by a transient from zero and
   reads vcc_on and the supply current at its end, as the standby bench does, and none of the
   bench's cases takes the transient fallback at the three corners.

LO buffer
---------

The LO swing followed the supply.
   The resistive tail hung from a bias that tracks vcc, so the amplitude at the quad rose by about
   a third from 3.0 to 3.6 V and reached 0.348 V at ff, wcs passives, 3.6 V, 105 C. The tail is
   now a current set by a vbe across a resistor (block_lo_buffer).

An rppd reference resistor did not track the rsil loads.
   With an all-rppd reference the swing rose 19 % from cold to hot, and bcs passives read 7.7 %
   below wcs. 55 % of that resistor is now rsil, so the swing follows the loads over process and
   temperature.

Route capacitance cost more swing when hot.
   With 145 ohm loads, 20 fF on each quad LO pin and 30 fF on each LO collector took about 10 % of
   the swing cold and 17 % hot. The loads are now 88 ohm and the pair Nx=2, and the coupling caps
   put their bottom plates on the collectors. At slow_cold and 5.75 GHz the amplitude is 0.3058 V,
   and 0.2875 V with that capacitance (runs/lo_route.csv).

A soft-start cap overstressed the new tail devices.
   A cap from the tail reference's base to the tail switch undershot when lo_enable closed on a
   20 ns supply edge, and the source device reached 1.73 V and the sense device 1.76 V. The cap is
   gone, a diode sits in the sense device's collector, and a 170 ohm resistor above the source
   device takes the rest (1.79 V at 3.6 V and 105 C without it).

Larger coupling caps hurt the start-up.
   1 pF coupling caps with 2.9 kohm bias resistors pushed twice the supply-edge charge into
   vb_quad, and the input stage reached 1.53 V on the startup bench. The caps stay 0.5 pF with
   5 kohm.

Drawing the LO buffer, the IF buffer and the bias block, and folding the quad
-------------------------------------------------------------------------------

The three remaining cells are drawn from the kit's cells by layout/navband_lo_buffer.py,
layout/navband_if_buffer.py and layout/navband_bias.py, on the set-up and helpers of
layout/kit.py, and the quad's long resistors are folded. Each entry below was met while drawing,
with the run of ``signoff run signoff/navband_core.toml`` or ``make rules`` that showed it.

The IF buffer's side ties broke pSD.b.
   The ties sat 0.18 um from the npn13G2 cell's pSD edge against 0.31 um. The tie bars moved out
   by 0.2 um.

The kit's rppd head was too small for the IF pull-down's current.
   A w = 1 um rppd head has 0.96 um of Metal1 and room for two cuts, against 1.48 um and four cuts
   for 1.183 mA with the margin. Both heads are widened to 2.0 um of Metal1 with a via pad above
   the top head.

The LO buffer's resistor heads were too small for the cold tail current.
   The 4 um rsil heads of xrdrop and xrref_sil fit 9 cuts and 3.96 mA of Metal1 against the 14
   cuts and 5.34 mA that the pair tail needs at ff, 3.6 V, -40 C (4.27 mA), and the 1 um head of
   xrpre_tail fits 2 cuts against 5. They are widened to 6 um and 2 um at the same value and
   folded.

Ties that no metal joins to gnd do not count against the latch-up distance.
   The first LO buffer left devices up to 77 um from a tied ptap (LU.b), and the bias block's
   legs 2 and 3 reached 33 um. Tie lines joined to the gnd rail run below and above the LO
   buffer's device rows, and ptaps on a Metal1 strip to the rail sit between the bias legs.

The tail switch's source strips came too close to the drain pads.
   A source strip wide enough for a whole finger's current left 0.205 um to the drain via pads,
   against 0.21 um. Each source strip leaves at both ends, so half the width carries it.

The bias block's header needed rows of short fingers.
   With 20 um fingers the middle of a 42 um row's far edge was 21 um from every well tie (LU.a).
   The header is four rows of 50 fingers of 10 um, with ties above each row. conv draws 12.34 mA
   through it at fast_hot, -40 C in the low range, more than the 10 mA first assumed, and its
   straps and vias are sized for 12.4 mA.

Separate thick-oxide cells stood too close in the bias block.
   Small hv devices placed apart broke TGO.e (0.86 um). The pmos mirror sits in one thick-oxide
   region, and the other small devices are spaced wider.

The pmos mirror's dummy gates floated.
   The PCell's poly ends 0.18 um past the active and the poly contact sat at 0.48 um, so LVS found
   two extra devices and Gat.b failed. A poly extension reaches the contact.

Risers from both sides of a channel met in the bias block.
   A net reached from rows above and below a channel gets a lower and an upper track, joined by a
   Metal4 trunk.

A mirrored feed shorted the quad's IF nodes.
   When the quad's resistors were folded, the feed to the first shunt and across segments was
   mirrored with the signed x of the segment, so the left feed ran across the axis into the right
   one and LVS merged if_q_p and if_q_n. The feed is mirrored by the segment's distance from the
   axis.

The folded quad moved its ground rails out of reach of its devices.
   With the resistor banks wider, the rails at +-25.5 um left four npn13G2 areas up to 22.8 um from
   a tie (LU.b). Three ties on each side next to the LO pins, strapped to the rails, bring the
   worst to 9.2 um.

The extracted LO buffer, bias block and folded quad made the mixer's transients too slow.
   With all five cells extracted, the clean-clone run of 321ac49 took 435 to 690 s for each conv
   run of the models configuration, against about 16 s before, and was stopped. Single conv runs
   at tt (f_lo 5 GHz, one run alone or three on the machine) took 24 s with only the input stage
   extracted or with the straight quad (1dce41a), 38 s with the folded quad, 185 s with the LO
   buffer extracted as well and 436 s with the bias block too. The bias block's header extracts
   as 200 PSP fingers and its mirror as more, and each folded rsil segment brings its own floating
   body node. The folded quad is taken out again, and the models configuration simulates the LO
   buffer and the bias block from their schematics, with the extracted wiring of their port nets
   (vb_cb 139 fF, vcc_on 649 fF, the header's gate 287 fF and others) as capacitors beside them
   at the top level and in the model's chain. Both cells stay drawn, pass DRC and LVS and hold
   their rows in the analog configuration. conv at tt then takes 28 s.

The drawn wiring of the bias block raised the stress on wake-up and iref removal.
   With the bias block's extracted port-net wiring beside its schematic, the clean-clone run of
   badd8b9 read wake_vce 1.532 V and iref_ramp_vce 1.527 V on the common-base pair and
   iref_step_vce 1.501 V on the IF follower xif.xq_n, all at slow_cold, 3.6 V, 105 C in the high
   range. Taking single capacitors out again (signoff sim of wake and iref_step at that point)
   found the 139 fF on vb_cb behind the first two: wake_vce read 1.481 V without it. It adds to
   the 0.68 pF from vb_cb to gnd, so vb_cb takes less of the rising core supply than vb_quad
   (finding 34). xc_cb_gnd is now 0.54 pF, so that with the wiring vb_cb keeps 0.68 pF to gnd.
   The IF follower's stress came with the 287 fF on the header's gate and the 649 fF on vcc_on:
   the core supply falls more slowly while the IF node hold pulls as before, so the follower's
   emitter falls under a collector that stays up (1.508 V on the schematics of every cell). The
   holds are now 0.7 um long instead of 0.45 um, and iref_step_vce reads 1.357 V at most over 12
   cases at slow_cold, fast_hot and tt (quad, fast_hot, -40 C, LO at -5 dBm), with 1.359 V at
   1 um. With both changes wake_vce reads 1.475 V and iref_ramp_vce 1.491 V at slow_cold, 105 C,
   25 and 41 mV over the project's aim of 1.45 V (signoff sim of wake, iref_ramp and iref_step before the commit).

A parallel build lost a file of the kit's PCell library.
   In one run of the drawn cells a fault's build failed because the kit's PCell library deleted
   /tmp/bondpad_code_pre.py while another process imported it, and in the first clean-clone run
   of 2d63d58 another lost /tmp/via_stack_code_pre.py. The library writes each preprocessed module
   to one fixed name in the temporary folder and deletes it after import. layout/kit.py now gives
   the library a temporary folder of its own in each process and removes it after the import.

Quad load switch
----------------

The kit's hv pmos needs 160 um for tens of ohm.
   It reads about 5.4 kohm um at tt with its gate at 0 V, and its resistance rises more than
   rsil's at ss and 3.0 V. xr_common is shortened from 42.5 to 29 um so that the switch and the
   resistor drop no more than the old 150 ohm at slow_cold (136 against 137 ohm). At the fast
   corners the path then drops 9 to 20 ohm less, which raised the largest collector-emitter
   voltage at fast_hot and 3.6 V by 12 to 28 mV, to 1.39 V (vce, extracted).

The first drawing of the switch failed LU.a.
   One ntap1 below the switch left the far end of its 20 um fingers more than 20 um from a tie.
   An ntap1 now sits at each end of the fingers.

The range switches are weaker than their comments said.
   A DC deck of the kit's models gives xm_across about 160 ohm at tt (146 to 185 ohm over the
   corners), not 5 % of 420 ohm, and xm_shunt_p and xm_shunt_n about 520 ohm (467 to 635 ohm),
   not under 1 % of 1.2 kohm. The low-range gain rows are simulated on the transistors, so no
   row moves. The netlist's comments now give these values, and the low-range load plan is to be
   rechecked with them.

Waveforms and the leakage bench
-------------------------------

A save inside a sourced script is ignored.
   ngspice 45 runs a sourced script's echo lines but drops its save lines, so every node was still
   written. benches/save_list.py only sets post_nodes, and the deck itself runs save on it. A save
   of a node that does not exist is silent in ngspice, and the post's check for a missing
   waveform catches it.

The LO line on the RF pin settles slowly.
   After 5 ns a start-up part at f_lo was still 6 uV on the RF pin (1.8 uV at 10 ns, 0.9 uV at
   15 ns), which read single mismatch samples of the leakage bench up to 10 dB low and the worst
   0.2 dB low. The bench settles 15 ns.
