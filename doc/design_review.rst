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
