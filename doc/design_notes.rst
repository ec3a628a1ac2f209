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
   and -40 C).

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
   met there. This case is listed in signoff/pending.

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
      -12.31 dBm extracted. This is the design as it stands, and the row stays pending.

   A further step needs more bias current when cold or a larger share of 1/gm in the branch
   resistance, and the second works against the S11 fix above.

The IF followers reached 1.52 V.
   The branch current rise of attempt 1 lowered the IF nodes, and with wcs loads at 105 C the
   IF swing at -12 dBm adds on top. The followers' shared collector resistor is now 220 ohm, and
   the worst collector-emitter voltage with signal is 1.40 V (vce, slow_cold at 3.6 V and 105 C)
   and 1.47 V while the range toggles (range_switch).

The LO amplitude leaves its window at two crossings.
   The amplitude follows the tail current, which is set by vb_lo less a VBE over an rsil tail, so
   it grows with vcc and falls when cold. It spans 0.238 V (ss transistors, bcs passives, 3.0 V,
   -40 C) to 0.354 V (ff transistors, wcs passives, 3.6 V, 105 C) against the plan's 0.25 to
   0.35 V (block_lo_buffer, doc/crossings.md), a spread of 1.49 against a window of 1.4, so no
   centring fits both ends. Gain, IF margin and collector-emitter voltage hold at both crossings.
   This case is listed in signoff/pending.

Model
-----

The model's P1dB lies 1.5 to 2.3 dB above the compression bench's.
   The model prints -9.34, -9.97 and -8.07 dBm at tt, slow_cold and fast_hot (model) against
   -10.88, -12.31 and -9.66 dBm from transistors (compression). The compression bench takes its
   gain from the pin voltage, which rises as the input stage compresses, while the model refers
   its input to the available power of the source. The rest of the gap is the output side: a
   transient with the LO running compressed 0.25 dB more at -12 dBm than the model's output stage,
   whose quad is held switched. The P1dB row is therefore judged on transistors, and the model is
   held to the transistors on gain, where it agrees within 0.01 dB at every corner.

The suggested model fault did not move a model row.
   A low-range bias leg that never switches out moved iip3_low only from 5.6 to 2.7 dBm at tt,
   above the -3 dBm limit. The planted circuit fault for the model is instead the IF followers'
   pull-downs drawn ten times too long, which leaves the followers near 0.09 mA and fails iip3_low
   at tt (-4.8 dBm) and slow_cold (-6.0 dBm). Since the LO enable was buffered, the model's
   static-phase deck finds no operating point at fast_hot with that fault, so signoff reads an
   error there and counts no catch. Pull-downs five and six times too long converge but keep
   iip3_low above the limit (-0.7 and -2.0 dBm at slow_cold), and one starved follower gives
   -0.4 dBm. The fault stays in with its miss listed in signoff/pending.

Layout and extraction
---------------------

The quad's transimpedance falls to 252 ohm at the cold crossings with bcs passives.
   The row on the quad alone was first proposed at 300 ohm from the three corners (327 to 381 ohm,
   block_quad). The crossings gave 254 ohm (ff, bcs, 3.0 V, -40 C) and 252 ohm (ss, bcs, 3.0 V,
   -40 C), where the rsil loads are 32 % below typical, while the mixer's gain there is still
   13.5 dB (conv). Before the row landed its limit was set from the gain budget instead: 10 dB
   with 16 mS of transconductance and 0.9 in the IF buffer needs about 220 ohm, so the row holds
   250 ohm.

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

Run times
---------

The timings below are wall-clock times on 8 cores of this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - one conv run at tt, 5.15 GHz, high range (30 ns at 1 ps steps, extracted core)
     - about 30 s
   * - conv, s11, isolation and compression at their rows' corners (``-j 8``)
     - 7 min
   * - the five crossings of ``make crossings`` (``-j 6``)
     - 8 min
