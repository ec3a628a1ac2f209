Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures are from schematic
runs of the benches named (``signoff sim signoff/navband_micromixer.toml BENCH``), with the kit's
models at the corner given.

Device facts that differ from the plan
--------------------------------------

VBE is lower than planned.
   The npn13G2 with Nx=4 at 0.5 mA has VBE of 0.797 V at 27 C, against the 0.83 V that the plan
   assumed (block_input_stage, tt). The input stage therefore sits lower: rf_in at 0.825 V, the
   common-base emitter at 0.853 V and vb_cb at 1.649 V. The bias replica copies the branch, so
   nothing had to change beyond the numbers.

Current gain is about 45, not several hundred.
   The npn13G2 model gives a beta of about 45 at 27 C, 59 at -40 C and 31 at 105 C at these
   densities. The quad bases draw 17 to 48 uA in total and the common-base device and cascode
   take about 22 uA from vb_cb. The replica feed was raised to eight pmos units (about 0.4 mA) to
   carry that base current, and the source resistance of vb_quad was kept near 2.5 kohm. The
   5 kohm quad base resistors of the LO buffer drop 55 to 80 mV, which the vb_quad law was
   centred with (block_bias loads vb_quad with the real quad base current).

Transconductance is below the 1/gm estimate.
   At 0.5 mA and 5 GHz each device's emitter impedance is 63 ohm, not the 52 ohm of VT/I, because
   of the emitter and base resistance. The branch is about 119 ohm, the input 58.5 - j10 ohm and
   the differential transconductance 16.6 mS at tt (block_input_stage). The high-range gain still
   reaches 14.3 to 14.9 dB over the corners (conv), so the 56 ohm resistors were kept. A 50 ohm
   trial raised it to 17.5 mS and is the first step if gain margin is needed.

Bias block
----------

A divider to a vb_cb + VBE node does not fit at 3.0 V and -40 C.
   The law's lower node lies above vb_quad there, which leaves about 0.16 V for the device feeding
   it. The negative 0.35 V offset of the law is instead built into a three-junction stack with a
   current injected into the base of the third junction, so the divider's lower node stays below
   vb_quad at every corner.

The first replica feed gave 0.655 mA of branch current.
   The degeneration ratio of the 50 uA sink and the density difference of the mirror devices put
   the feed 30 % high. xr_pref was trimmed to 5.3 kohm. The branch current now lies within 6 % of
   its target at every corner and crossing (block_bias).

vb_quad missed its law by up to 71 mV in the low range when hot.
   The law rises with the low-range vb_cb, but vb_quad did not. A 2 uA part of the stack offset
   current is switched off in the low range, which lifts vb_quad about 20 mV. The error now lies
   between -53 and +45 mV over the corners and supply and temperature crossings in both ranges
   (block_bias). The low range at ss, 105 C and 3.6 V is 3 mV outside the 50 mV window of the
   plan, which vce and range_switch cover with more than 90 mV to spare.

The pmos reference sink reached 1.60 V collector-emitter.
   At ff, -40 C and 3.6 V the pmos diode's gate sits 0.7 V higher than at ss, -40 C and 3.0 V, and
   a resistor drop that fits the low end overstresses the sink at the high end (vce, fast_hot).
   A cascode with its base on vb_cb still reached 1.9 V without iref, because its collector rises
   to the pmos gate at low current. The cascode is an sg13_hv_nmos, gate on vb_cb, which takes
   any drain voltage. Its gate needs vb_cb before the mirror conducts, so a 150 kohm start-up
   resistor feeds vb_cb from vcc.

The vb_lo sink saw 3.1 V without iref.
   The npn that set vb_lo by a current in a resistor from vcc had no current before iref and
   its collector rose to vcc (powerup, iref_on=0). vb_lo is now an rppd divider from vcc
   (2 kohm over 22.5 kohm), which holds vcc - 0.30 to 0.33 V with the LO pair's base current and
   needs no sink.

Without iref the common-base device reached 1.536 V.
   The stack offset came only from the iref mirror, so vb_quad rose 0.14 V without iref while
   vb_cb fell. A 5 uA part of the offset now comes from a 460 kohm rhigh from vcc. The worst
   collector-emitter voltage without iref is 1.486 V (powerup, slow_cold, iref_on=0, 105 C,
   3.6 V), which is met with little margin.

Other blocks
------------

The LO amplitude read 0.354 V at fast_hot with 149 ohm loads.
   The amplitude spreads 1.37 times over supply, process and temperature, and it was centred 2.5 %
   high. The loads are now 145 ohm, which centres the window at 0.306 V at tt. The amplitude lies
   between 0.2545 and 0.3470 V over every corner and crossing (block_lo_buffer).

The IF followers reached 1.507 V.
   With a 120 ohm shared collector resistor the follower on if_n read 1.507 V at ss, 3.6 V and
   105 C (vce). The resistor is now 170 ohm, and the worst follower reads 1.397 V.

A fixed quad base in a bench hides the law.
   A block bench that held the quad base at vdd/2 + 1.1 V gave the common-base device 1.42 V at
   fast_hot before any signal. The benches now follow the law, and the full-mixer benches use the
   bias block itself.

Open failures
-------------

High-range input P1dB is -12.84 dBm at slow_cold.
   The stretch row asks for -12 dBm, and tt (-11.28 dBm) and fast_hot (-9.87 dBm) meet it
   (compression). The likely cause, from the DC plan and not yet confirmed by a simulation, is the
   quad's headroom at 3.0 V and -40 C: its collectors sit within about 20 mV of its base common
   mode, so the IF swing at -12 dBm together with the LO peaks forward-biases the base-collector
   junction by about 0.4 V. No fix has been tried yet.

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
   * - one conv run at tt, 5.15 GHz, high range (30 ns at 1 ps steps, schematic)
     - 28 s
   * - conv, s11, isolation and compression at their rows' corners (38 runs, ``-j 8``)
     - 3 min 55 s
   * - whole ``signoff run signoff/navband_micromixer.toml`` (spec 296 s, planted fault 28 s)
     - 5 min 30 s
