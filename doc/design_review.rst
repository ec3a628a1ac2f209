Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. A second
review of the plan added cases A and B. Each case below held for the plan as it was first written,
and the plan or the design was changed for each. The first cut was then reviewed on its schematics,
with short decks where a number needed one, which gave cases 9 to 13. No limit was eased.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 3.6 V, 105 C, high range, RF at -12 dBm, the quad peaks at 1.52 V and the common-base
       device at 1.41 V, which leaves 35 mV for the error of vb_quad.
     - serious
     - vce bench at -12 dBm in both ranges, a shared rsil above the loads, vb_quad law raised by
       50 mV and held within 50 mV of its law at the supply and temperature crossings.
     - row vce_max; the bias block bench block_bias at the crossings
   * - 2
     - Isolation taken at 2 sigma of mirror imbalance, with no filter, gives only about 30 dB at the
       worst of 10 samples.
     - serious
     - 0.2 pF across the IF nodes (pole near 660 MHz), budget at 3 sigma, mirror matched by area
       and degeneration.
     - row lo_if_isolation; 200-sample isolation on the extracted core (make sweep-isolation, runs/isolation_summary.csv)
   * - 3
     - Power-up judged on the instantaneous supply current with the LO running never settles,
       because the LO ripple is 1 to 3 % of the supply current.
     - serious
     - LO and RF at zero amplitude, maximum step 1 ns, supply current averaged over 4 ns, vb_cb
       and vb_quad judged too.
     - row bias_settles; the settling tests of the measurement code
   * - 4
     - A second replica leg fed by the fixed iref halves each leg's current in the low range, and
       the low-range gain falls to about -0.3 dB.
     - serious
     - Replica of parallel legs, one switched out in the low range (1.5x branch current).
     - row gain_low; conv prints the two branch currents
   * - 5
     - Low range at -40 C with bcs rsil gives about 26 ohm input and S11 of about -9.7 dB.
     - serious
     - Input rsil of 56 ohm, low-range current 0.75 mA, 8 pF DC block.
     - row s11; the crossing run of block_input_stage
   * - 6
     - At 3.6 V with iref late or absent, a vcc-derived vb_quad holds the quad bases up while the
       common-base device has no bias, which puts 2.3 V across it.
     - serious
     - vb_quad fed from an iref mirror; powerup brings iref 0.5 us after vcc.
     - powerup.vce_peak_v, held by the project's row powerup_vce
   * - 7
     - The noise figure divided by the source noise of both bands, which is the double-sideband
       figure, 3 dB low.
     - moderate
     - Single-sideband figure on the RF band, input-stage noise weighted by the switching
       waveform.
     - the model test of a noiseless mixer with equal band gains (3.01 dB), tests/test_model.py
   * - 8
     - A resistive LO tail under a vcc-tracking bias raises the LO amplitude by about 20 % at 3.6 V.
     - moderate
     - LO amplitude window of 0.25 to 0.35 V peak differential at the quad, inside the
       collector-emitter budget.
     - row vce_max; block_lo_buffer over the crossings
   * - A
     - Without iref the quad collectors sit at vcc and the quad and common-base device share the
       whole supply, so one exceeds 1.5 V, and no row holds powerup.vce_peak_v or an absent iref.
     - serious
     - A vcc-derived trickle of about 10 % keeps the mirrors and replica alive with vb_quad at its
       split when iref is absent.
     - the project's rows powerup_vce and no_iref_vce at 3.6 V and both temperature ends
   * - B
     - Switching from the low to the high range at 3.6 V and -40 C leaves 0.75 mA in the unshunted
       loads until vb_cb settles, and the IF followers exceed 1.5 V.
     - serious
     - A collector resistor shared by both followers, sized for 0.75 mA of branch current with the
       shunts open.
     - the project's row range_switch_vce, lowgain toggled both ways at 3.6 V and -40 C

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - iref absent with the LO running at 3.6 V: the LO buffer, biased from vcc alone, keeps
       switching the quad on the trickle current, and the common-base device and cascode reach
       1.61 V (ss, wcs passives, 105 C).
     - serious
     - The LO tail returns through an sg13_hv_nmos switch whose gate (lo_enable) comes from the
       iref mirror, so the LO drive collapses without iref. An inverter on lo_enable pulls
       vb_quad down by about 0.12 V through 60 kohm when iref is absent, which splits the stack
       between the quad and the common-base device in that state.
     - the project's row no_iref_lo_vce (iref absent, LO at -5 dBm and 4.75 GHz, RF at -12 dBm,
       3.6 V, -40 and 105 C, both ranges), and no_iref_vce with the LO off
   * - 10
     - S11 at ss, wcs passives, 3.0 V, 105 C, high range is -12.0 dB on the schematic and about
       -10.5 dB once pin capacitance is counted. The rsil emitter resistors rise 24 % from 27 to
       105 C on top of the 26 % rise of VT/IC.
     - serious
     - The three emitter resistors of the input stage and their replica copies are rppd (TC1 of
       170 ppm/K against 3100 ppm/K for rsil), 49 ohm.
     - the project's row s11_hot_low_supply (3.0 V, 105 C, every process corner, both ranges) on
       the extracted input stage
   * - 11
     - Range switch at 105 C reaches 1.453 V on an IF follower, and range_switch_vce ran at -40 C
       only.
     - moderate
     - The row covers -40 and 105 C. The IF followers' shared collector resistor is 220 ohm.
     - range_switch_vce at -40 and 105 C
   * - 12
     - At slow_cold the quad's base-collector junction is forward at DC and the high-range input
       P1dB is -12.84 dBm.
     - moderate
     - The stack split moves 70 mV towards the quad and the branch current rises 12.5 %. The
       P1dB at slow_cold improved to -12.3 dBm and is still short of -12 dBm after three recorded
       attempts (design notes), because the input stage itself compresses first when cold.
     - stretch row p1db_high at every corner, listed in signoff/pending with its best figure
   * - 13
     - bias_settles reads 0 ns at every corner because the bias follows 1 us ramps
       quasi-statically, so no run shows the PMOS mirror loop leave its zero-current state.
     - moderate
     - A 20 ns supply edge with iref present (bench startup).
     - the project's rows startup_settles and startup_vce

Review of the repairs
---------------------

The repairs above changed the architecture (a new port lo_enable, a pull-down on vb_quad, rppd
emitter resistors, bias decoupling shared with vcc), so they were reviewed in the same way by a
reviewer who had no part in them, with short decks at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - iref held at 12 to 20 % of 200 uA with the LO running, 3.6 V, 105 C: the inverter on
       lo_enable had not yet released the vb_quad pull-down while the LO tail already carried
       1.5 to 2.2 mA, and the cascode reached 1.559 V (ff, wcs passives) and 1.520 V (ss, wcs).
     - serious
     - lo_enable is buffered to CMOS levels from a sensing inverter with a strong pmos, so the LO
       stays off until iref reaches 25 to 50 %, and the same decision sets the LO tail and the
       pull-down.
     - no_iref_lo_vce with iref at 0, 15 and 30 %
   * - 15
     - iref removed in 1 ns with the LO running, 3.6 V, 105 C: lo_enable decayed through
       300 kohm into 0.15 pF and the tail switch's gate, so the LO outlived the bias and the
       cascode reached 1.606 V at fast_hot for about 120 ns.
     - serious
     - As 14, without the 0.15 pF on lo_enable.
     - the project's row iref_step_vce (iref removed in 1 ns, LO and RF running, 3.6 V, -40 and
       105 C, both ranges)
   * - 16
     - 10 mV of supply ripple at 5.15 GHz reached the IF load as 7.9 mV differential, 24 dB more
       than with the decoupling to gnd, because vb_cb carried the ripple into the common-base
       emitter.
     - moderate
     - 2 kohm of rppd in series with each decoupling cap to vcc (1.4 ns, short against a 20 ns
       edge).
     - stretch row supply_ripple_to_if (bench ripple), printed at tt
   * - 17
     - A supply edge faster than 20 ns: 1.84 V on the LO pair at 10 ns and 2.26 V at 5 ns
       (ss, wcs, 3.6 V, -40 C), since the vb_lo step is set by 4 pF to vcc against 7.6 pF of LO
       input coupling.
     - moderate
     - None in the circuit. The datasheet and README give a supply rise time of at least 20 ns
       as an operating condition.
     - startup_vce at 20 ns
   * - 18
     - A comment gave the inverter's threshold as 1.3 V where it flipped at 0.9 to 1.0 V, and
       with iref absent at ff, wcs passives the LO tail still carried 0.21 mA.
     - minor
     - Comments and notes follow the buffered enable.
     - the comments of the bias block and doc/design_notes.rst

Cases that held in that review: lo_enable has no feedback loop and passes a slow iref sweep without
hysteresis, iref applied while the LO runs (1.432 V), the low supply when cold (1.113 V), the rppd
emitter resistors' mismatch (isolation 46.0 dB worst of 10 at tt, unchanged), the extra 1 mA of the
vb_lo divider against the 16 mA limit, the IF followers with 220 ohm at slow_cold, supply ripple at
the IF and at the LO frequency, and the 20 ns edge at the five crossings (1.496 V).

Review of the drawn core
------------------------

The drawn input stage and quad, the model and the recorded runs were reviewed in the same way, by
one reviewer on the circuit and its modes and one on the layout and its extraction, with short
decks at the worst corners and a transistor two-tone beside the model. Each case was reproduced
before it was written down. A further case on the quad's pin placement belongs to the drawing of
the whole mixer and is taken up there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - RF at -10 dBm instead of -12 dBm (slow_cold at 3.6 V and 105 C, high range) puts 1.541 V on
       an IF follower, and -5 dBm puts 2.05 V on the worst device, because the followers'
       collectors sit one fixed 220 ohm drop below vcc while the IF nodes swing. No absolute
       maximum RF input was stated.
     - serious
     - Each follower has its own npn13G2 cascode with its base on vcc, so it sees only the load
       drop. Above -8 dBm the class-AB rectification of the branch currents pulls the IF nodes
       down and limits the followers again. The absolute maximum RF input is stated from the
       recorded sweep, short of the -5 dBm aimed at (design notes).
     - the project's row overdrive_vce (RF at -10 dBm, LO at -5 and 0 dBm, 3.6 V, -40 and 105 C,
       both ranges); make sweep-overdrive (runs/overdrive.csv) and the datasheet's absolute
       maximum ratings
   * - 20
     - iref removed in 1 ns with the LO above nominal (slow_cold, 3.6 V, -40 C): the cascode
       reaches 1.501 V at LO 0 dBm, and 50 fF more on the 300 kohm enable node gives 1.545 V at
       -5 dBm, because the LO runs on while vb_cb falls.
     - serious
     - iref is sensed at its own pin by an npn13G2 copy of the pmos reference sink into 40 kohm,
       and three inverters drive lo_enable and the vb_quad pull-down, so the LO tail opens about
       2 ns after iref starts to fall. A limiting preamplifier makes the LO drive at the quad
       independent of the LO level from -8 dBm up.
     - iref_step_vce and no_iref_lo_vce at LO -5 and 0 dBm; the 50 fF case in the design notes
   * - 21
     - The low range's sum product at the IF load is 17.4 dB below the IF line at ff, 3.0 V,
       -40 C, bcs passives and f_LO 4.75 GHz, because the shunts move the 0.2 pF pole to about
       2.9 GHz.
     - serious
     - 0.3 pF across the IF nodes in the IF buffer, as two antiparallel halves.
     - the project's row downconverts_low (low range, f_LO 4.75 and 5.75 GHz, every corner), the
       same row at the crossings (make crossings)
   * - 22
     - The model's IIP3 is 1.1 to 2.3 dB above a transistor two-tone in both ranges, and its
       high-range P1dB 2.3 dB above the compression bench at slow_cold, because it holds the quad
       linear and switched and fits the input stage from single tones.
     - serious
     - The model takes the input stage's cubic term from a two-tone run, and the quad, loads and
       IF buffer convert every line of the class-AB branch currents with the LO running. No
       constant comes from the transistor result.
     - the bench twotone in both ranges at every corner and the project's goals holding the
       model's IIP3 within 1 dB of it; the model's P1dB against the compression bench at
       slow_cold, also a goal
   * - 23
     - The planted IF pull-down fault is not caught at fast_hot, because the model's static-phase
       deck finds no operating point for the starved followers.
     - serious
     - Every block deck of the model starts from the operating point and waveforms of its LO
       deck, which solves the whole chain.
     - the fault if_pull_down_length, caught at all three corners
   * - 24
     - Vias and straps of the drawn core at 114 to 125 % of the kit's DC current limits in the
       high range and about 190 % in the low range (one Via2 cut for each IF node, two cuts for
       the 1.0 mA feed of xr_common, single via stacks on three quad collectors, 0.44 um of
       Metal1 on xq_d's collector).
     - serious
     - Each layout script holds the largest branch current (low range, fast_hot) and computes
       every via count and strap width from it with a margin of 1.25, and stops if a fixed fill
       holds fewer cuts than needed.
     - doc/current_density.md, which gives each path's current and capacity; the build of both
       cells. The project's rule measurement does not check current density.
   * - 25
     - The latch-up measurement counts the npn13G2 cells' uncontacted Activ rings as substrate
       ties, so LU.b would pass with every ptap1 removed.
     - moderate
     - Only a tie with a contact under Metal1 that reaches the gnd label counts.
     - the test of the rule measurement with an uncontacted ring alone, which fails
   * - 27
     - The high-range gain spans 13.50 to 17.11 dB over the crossings (3.61 dB), because the
       emitter resistors became rppd while the loads stayed rsil, and the sign-off corners pair
       slow transistors with wcs passives so that the two effects cancel there.
     - serious
     - The 0.3 pF of case 21 puts a pole near 270 MHz that moves with the rsil load, so the loss
       at 150 MHz grows where the load grows. The loads stay rsil and S11 at 3.0 V and 105 C is
       unchanged.
     - the project's goal on the gain spread over the corners and crossings together, 3 dB, in
       make crossings (doc/crossings.md)

Review of the standby plan and the drawing budgets
--------------------------------------------------

The standby section of the plan and the budgets of drawing the LO buffer, the IF buffer and the
bias block were reviewed with the project's benches and short decks at the corners named. Cases
36 and 37 are covered by the drawing of those cells. The standby state landed
as a pmos header on the core supply, driven by one decision on the iref pin, in place of the plan's
per-path switches (doc/design_notes.rst, Standby: a header on the core supply).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A bias that follows iref in proportion runs ahead of a threshold decision. At 30 % of iref
       (LO 0 dBm, RF -12 dBm, ff, 3.6 V, 105 C) a first cut drew 0.5 mA into open loads and put
       2.80 V on an IF follower.
     - serious
     - One decision with hysteresis opens a header on the supply of the whole core, so the mixer
       is either unpowered or fully biased. The threshold sits at 48 to 66 % of iref, not 10 %,
       because the weak bias below it overstressed the input stage (1.572 V at 15 %); three
       recorded attempts at 10 %, two of them with vb_quad's law re-laid for low iref, left 1.51
       to 1.58 V on the core at 15 % of iref (signoff/pending, standby_threshold).
     - rows iref_ramp_vce, no_iref_lo_vce (iref at 15 and 30 %), standby_decision_on and
       standby_decision_off
   * - 29
     - The sense cascode took its gate from vb_cb, so with the bias gated the mixer never woke.
     - serious
     - The sense cascode's gate is the iref pin, one nmos vgs above the reference diode, so the
       sense runs on iref alone.
     - rows standby_wake_up and wake_vce
   * - 30
     - The low-range shunts bypass an open load switch in standby and put 1.9 V on the quad.
     - serious
     - The shunts and their switches hang from the header's output, so in standby they have no
       supply; the quad's load switch stays closed.
     - rows standby_vce and standby_signals_vce, both ranges
   * - 31
     - iref removed in 1 ns: vb_quad, cut from the split, rose to 3.08 V while vb_cb collapsed,
       and the common-base device read 1.66 V.
     - serious
     - The split hangs from the header's output and falls with it, and the decision reads absent
       within about 3 ns of the step. As the header opens, the LO buffer's collectors pull the quad
       bases down through the coupling caps and the quad stops; a 1 by 0.7 um nmos on each IF node, gated
       by the decision's absent, pulls the IF nodes below the falling supply, and the quad reads
       1.357 V at most instead of 1.502 V.
     - row iref_step_vce
   * - 32
     - With the RF running in standby the unbiased input stage rectifies the pin voltage and draws
       147 uA at -12 dBm.
     - moderate
     - A standby current row with RF and LO off and a printed row with RF at -12 dBm and LO at
       0 dBm. With the core unpowered the rectified current returns to the RF source and not
       through vcc.
     - rows standby_current and standby_current_signals
   * - 33
     - Removing the trickle and the offset resistor moved vb_quad 99 mV at ff and 105 C.
     - moderate
     - The offset and start-up resistors stay and hang from the header's output; the trickle is
       removed and xr_pref shortened to keep the mirror current.
     - block_bias at the corners (vb_quad_law_err_v); make crossings not rerun, signoff/pending
       (crossing_bias_law)
   * - 34
     - startup_vce read 1.4953 V at slow_cold, 3.6 V, -40 C in the low range, and 1.520 V with
       150 fF more on vb_cb.
     - serious
     - Mend the start-up at its cause and hold 1.5 V with 50 fF more on vb_cb, vb_quad and
       lo_enable. The standby header now brings the core up as from a ramp on a supply edge, and
       startup_vce reads 1.335 V (lo_enable is tied to the core supply). With 50 fF more on
       vb_cb, vb_quad and lo_enable the largest figures are 1.341 V (startup), 1.366 V (powerup)
       and 1.373 V (iref_step), at most 29 mV above the same runs without it.
     - rows startup_vce, powerup_vce and no_iref_vce, now in both ranges; runs/bias_route.csv
       (make sweep-bias_route)
   * - 35
     - The LO amplitude at the quad was 0.2551 V at slow_cold and 5.75 GHz and lost 0.70 mV/fF on
       the quad's LO pins.
     - moderate
     - A tail current set by a vbe across a resistor that is 55 % rsil, 88 ohm loads, an Nx=2
       pair and bottom plates on the collectors. 0.3058 V at slow_cold and 5.75 GHz, 0.2875 V with
       20 fF more on each LO pin and 30 fF more on each LO collector.
     - runs/lo_route.csv; block_lo_buffer at the corners and crossings
   * - 38
     - A vce run wrote 138 MB of waveforms because its deck kept every node.
     - moderate
     - Each bench that walks the npn13G2 saves only their collectors and emitters, listed from the
       simulated netlist by benches/save_list.py, and the nodes its other figures read.
     - tests/test_save_list.py; 6.4 MB a vce run
   * - 36
     - The drawn core sized its paths at fast_hot, but rsil paths carry their most cold: the LO
       buffer draws its most at ff, 3.6 V, -40 C, and each IF pull-down about 1.1 mA.
     - moderate
     - Each drawn cell takes each path's largest current over both temperature ends and every
       corner. The LO buffer's pair tail reads 4.27 mA at ff, 3.6 V, -40 C, so the tail and
       reference rsil are widened to 6 um and the preamplifier tail to 2 um at the same values;
       the IF pull-down heads carry 1.18 mA (fast_hot, -40 C, low range) on 2.0 um of Metal1; the
       header carries 12.3 mA (fast_hot, -40 C, low range).
     - doc/current_density.md, a section for each of the five cells
   * - 37
     - Straight resistors set the floorplan, and the quad was 26 x 220 um because of its 172 um
       loads.
     - moderate
     - Every resistor longer than about 50 um in the LO buffer and the bias block is folded into
       series segments that keep its value. The LO buffer is 130 x 149 um, the IF buffer 33 x 28 um
       and the bias block 255 x 267 um. The quad's folded drawing (52 x 134 um) was taken out
       again because its extraction slowed every transient of the mixer by about 60 %, so the quad
       stays 26 x 220.5 um. The floorplan gives each route its length and capacitance, and the thin
       rows hold with it.
     - doc/floorplan.md; the cells' areas in the README; signoff/pending (quad_resistor_folding)
   * - 39
     - The datasheet read a failed run's count as the decision thresholds (1 %), and its largest
       collector-emitter voltage came from runs/sequencing.csv alone.
     - moderate
     - Thresholds span the runs that gave a value. Every collector-emitter row is read.
     - tests/test_datasheet.py
   * - 40
     - A 20 ns supply edge with the LO and RF running put 1.514 V on xq_cc with every cell
       extracted.
     - moderate
     - 0.25 pF from the mirror's gate to gnd starts the mirror with the supply.
     - row startup_signals_vce; runs/startup_extracted.csv
