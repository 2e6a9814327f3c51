Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and again from a reading of the plan and the specification. Each finding below is named by its identifier, with the failing case, its severity, the fix, and the test or run that covers it. Figures come from the schematic (the leaf cells' xschem netlists, no layout yet) and name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Power-down at ff, 1.89 V, 85 C with CLK running at 50 MHz: twelve flip-flops clocked in power-down draw about 14 uA against the 2 uA limit.
     - high
     - EN gates CLK in a latch-based clock gate at the root of the clock net (``vm_clock_gate``). A code presented while EN is low loads on the first edge after EN rises.
     - ``pd`` at ff with CLK at 50 MHz and CODE counting on every cycle, the logic as the kit's cells of its synthesised netlist (row ``pd_current``): 0.41 uA in the CI run of 2026-12-20.
   * - DR-2
     - The buffer's real load is the filter's input impedance, so the gain chain comes out near -10 dB at ff.
     - high
     - Filter stages of 350 ohm, buffer at 2 mA a side (27 mS), coupling of 1.53 pF, at most 50 fF of wiring on each filter output, 60 uA cells, RD = 3 RL.
     - ``ac`` at every corner with mismatch (row ``avg_gain``, -3.48 dB at worst, at ff, in the CI run of 2026-12-20), and ``frontend``, a .ac of the bias, buffer and filter into 31 gm gates and 50 fF on each output, at every corner (own row ``image_ratio``).
   * - DR-3
     - Wake-up at ss: the buffer's tail turns on after the shorts across RG are released, its output step pulls the gm gates down, and RG recharges them slowly.
     - high
     - One signal (FC) releases every fast-charge short together, from a timer that ends after the bias lines and the buffer outputs have settled (43 ns at tt, 52 ns at ss in scratch runs). Each line's fast charge is a scaled copy of its own generator, so it settles at the line's level and does not overshoot.
     - ``wake`` at every corner (row ``wake_time``, 53.3 ns at worst, at ss, in the CI run of 2026-12-20), which saves VG, VIN, VCAS, NB, FC, the buffer outputs and the gm gates.
   * - DR-4
     - Code step 10 to 11 at ss: a late-rising switch gate lets the switch source fall until the cascode leaves saturation, and the charge lands on VCAS.
     - medium
     - ``vm_drv`` drives every line with a strong hvt pull-up and a weak pull-down, so the new switch is on before the old one lets go. VCAS carries 10.2 pF.
     - ``step`` at every corner, code steps 10 to 11 and 15 to 16 (own rows ``switch_source`` at least 0.55 V, ``vcas_step`` and ``vg_step`` at most 5 mV). The CI run of 2026-12-20 gives 0.66 V, 0.41 mV and 0.09 mV at worst. The first run at ss found 0.40 V, which the design notes explain.
   * - DR-5
     - The LVT followers put OUTP near 0.77 V at tt and lower at ss, which a DC-coupled next stage cannot take.
     - high
     - The load copy is AC-coupled and biased on its own (1 pF MIM, 20 kOhm to 1.0 V, LVT follower with a 250 uA sink, 20 fF).
     - ``ac`` prints OUTP's DC in every state (own row ``output_dc_spread`` at most 10 mV): 0.59 V at tt, within 2.0 mV across the states at every corner in the CI run of 2026-12-20.
   * - DR-6
     - A diode-connected VG replica runs at another drain voltage than the gm devices, so the cells run 12 to 35% under their current.
     - medium
     - The replica has its own cascode on VCAS.
     - ``gm``, an .op at code 9 with the core opened in place, so that it stays on the schematic once the core is extracted, prints every gm device's current and the replica's (own row ``gm_follows_replica``, the cells' mean within 5% of the replica, nominal at every corner). In ``signoff sim signoff/vecmod.toml gm --corner tt,ss,ff --samples 0`` the cells' mean is 31.89 uA at tt, 28.66 uA at ss and 35.22 uA at ff, within 1.9% of the replica, and a copy of ``vm_bias`` with the replica diode-connected and uncascoded reads 20 to 28% under it. The mirror runs 6% high at tt and 17% high at ff, which the gain rows absorb. With mismatch the replica is a single unit device and moves the cells' mean by about 11% between samples, as the mismatch record explains.
   * - DR-7
     - A 600 ns wake-up transient takes about 10 minutes a corner.
     - low
     - ``wake`` runs to 400 ns, with EN at 20 ns and its settled reference over 300 to 400 ns. Transients use KLU and a 20 ps step limit.
     - The run times of the whole CI run, in ``build/signoff/vecmod``. In the last CI run of 2026-12-20, with eight runs at once, ``wake`` took 281 to 301 s a corner and ``func`` 291 to 327 s, under the 6 minutes allowed but not by much, and the whole CI run 18.5 minutes. Alone on a core, ``wake`` takes 4.3 minutes and ``func`` 3.3 minutes at tt.
   * - DR-8
     - -8 dBm input compression needs about 0.33 V of buffer overdrive, which costs 6 dB of gain.
     - low
     - The stretch row is printed and not aimed at. The gain budget takes precedence.
     - ``p1db`` at tt (stretch row ``ip1db``): -14.4 dBm in the CI run of 2026-12-20, missed and printed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - In power-down the clock gate stops the register, but the decoder ahead of it still follows a live CODE bus. A change on every 50 MHz cycle would draw about 15 uA.
     - high
     - One AND gate per CODE bit holds the decoder's inputs at zero while EN is low (``vm_code_hold``, kept as its own level through synthesis).
     - ``pd`` changes CODE on every clock cycle (row ``pd_current``).
   * - SR-2
     - A model table measured with one bit or none steered to the summing load describes states in which the centre tap falls below the gm drains and the off cells leave saturation. Real codes keep 31 to 44 cells on.
     - medium
     - Not built yet. The model's table will be measured by switching each bit between POS and NEG while the other bits keep 31 to 44 cells on, taking half the difference as the bit's response.
     - On the pending list under ``vecmod:spec:model_match``.
