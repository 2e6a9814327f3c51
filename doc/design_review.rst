Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and again from a reading of the plan and the specification. Each finding below is named by its identifier, with the failing case, its severity, the fix, and the test or run that covers it. Figures name the run that made them. CI is the clean-clone run of commit d115087 on 2026-12-20, in which the polyphase filter and the 62 cells are extracted from their layout (capacitance only) and the other blocks are schematics.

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
     - ``pd`` at ff with CLK at 50 MHz and CODE counting on every cycle, the logic as the kit's cells of its netlist routed by the stock OpenROAD flow, whose clock tree starts at the gate's output (row ``pd_current``): 0.42 uA in the CI run of commit 3f0879e. A first routed netlist with the tree ahead of the gate drew 21.3 uA, as the design notes explain.
   * - DR-2
     - The buffer's real load is the filter's input impedance, so the gain chain comes out near -10 dB at ff.
     - high
     - Filter stages of 350 ohm, buffer at 2 mA a side (27 mS), coupling of 1.53 pF, at most 50 fF of wiring on each filter output, 60 uA cells, RD = 3 RL. Later the filter went to 331 ohm and RD to 2.25 RL, for reasons that the design notes give, and each filter output carries 56.8 fF extracted.
     - ``ac`` at every corner with mismatch (row ``avg_gain``, -5.15 dB at worst, at ff, in CI, after extraction took 2.5 to 3.5 dB), and ``frontend``, a .ac of the bias, buffer and filter into 31 gm gates and 50 fF on each output, at every corner (own row ``image_ratio``).
   * - DR-3
     - Wake-up at ss: the buffer's tail turns on after the shorts across RG are released, its output step pulls the gm gates down, and RG recharges them slowly.
     - high
     - One signal (FC) releases every fast-charge short together, from a timer that ends after the bias lines and the buffer outputs have settled (43 ns at tt, 52 ns at ss in scratch runs). Each line's fast charge is a scaled copy of its own generator, so it settles at the line's level and does not overshoot.
     - ``wake`` at every corner (row ``wake_time``, 53.3 ns at worst, at ss, in CI), which saves VG, VIN, VCAS, NB, FC, the buffer outputs and the gm gates.
   * - DR-4
     - Code step 10 to 11 at ss: a late-rising switch gate lets the switch source fall until the cascode leaves saturation, and the charge lands on VCAS.
     - medium
     - ``vm_drv`` drives every line with a strong hvt pull-up and a weak pull-down, so the new switch is on before the old one lets go. VCAS carries 10.2 pF.
     - ``step`` at every corner, code steps 10 to 11 and 15 to 16 (own rows ``switch_source`` at least 0.55 V, ``vcas_step`` and ``vg_step`` at most 5 mV). CI gives 0.69 V, 1.50 mV and 0.09 mV at worst, and 0.66 V at ss and 85 C (own row ``switch_source_hot``). The first run at ss found 0.40 V, which the design notes explain.
   * - DR-5
     - The LVT followers put OUTP near 0.77 V at tt and lower at ss, which a DC-coupled next stage cannot take.
     - high
     - The load copy is AC-coupled and biased on its own (1 pF MIM, 20 kOhm to 1.0 V, LVT follower with a 250 uA sink, 20 fF).
     - ``ac`` prints OUTP's DC in every state (own row ``output_dc_spread`` at most 10 mV): 0.59 V at tt, within 1.1 mV across the states at every corner in CI.
   * - DR-6
     - A diode-connected VG replica runs at another drain voltage than the gm devices, so the cells run 12 to 35% under their current.
     - medium
     - The replica has its own cascode on VCAS.
     - ``gm``, an .op at code 9 with the core opened in place, so that it stays on the schematic once the core is extracted, prints every gm device's current and the replica's (own row ``gm_follows_replica``, the cells' mean within 5% of the replica, nominal at every corner). In CI the cells' mean is within 0.36, -0.58 and 1.92% of the replica at tt, ss and ff, and in a scratch copy of ``vm_bias`` with the replica diode-connected and uncascoded it read 20 to 28% under it. The mirror runs 6% high at tt and 15% high at ff (31.8 and 34.6 uA a replica unit in CI), which the gain rows absorb. The replica is now eight units, so that its own mismatch moves the cells' mean by about 5% between samples and not 11%, as the mismatch record explains.
   * - DR-7
     - A 600 ns wake-up transient takes about 10 minutes a corner.
     - low
     - ``wake`` runs to 400 ns, with EN at 20 ns and its settled reference over 300 to 400 ns. Transients use KLU and a 20 ps step limit.
     - The run times of CI, in the README. With the core extracted and eight runs at once, ``wake`` took 131 to 140 s a corner and ``func`` 97 to 104 s, against 9 minutes allowed, and the whole run 9.1 minutes (3,229 CPU-seconds). ``wake`` now runs to 240 ns and ``func`` to 170 ns, as the design notes explain.
   * - DR-8
     - -8 dBm input compression needs about 0.33 V of buffer overdrive, which costs 6 dB of gain.
     - low
     - The stretch row is printed and not aimed at. The gain budget takes precedence.
     - ``p1db`` at tt (stretch row ``ip1db``): -14.4 dBm in CI, missed and printed.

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
     - The ``model`` bench switches each bit between POS and NEG while the other axis keeps its 31 cells on the summing load, and takes half the difference as the bit's response, so every state of the table has 32 to 47 cells on.
     - ``model`` at every corner (row ``model_match`` and own rows ``model_phase_diff`` and ``model_gain_diff``). In the CI run of commit 3f0879e, without mismatch, the model's RMS phase error is within 0.022, 0.009 and 0.016 degrees of the transistors' at tt, ss and ff.

Review of the drawn core
------------------------

Before the core was drawn, the plan, the specification and the first circuit were read again for faults of the drawn and extracted core, its sign-off and the model. RV-1 comes from the mismatch samples of the first circuit's CI run. The figures below are on the extracted core (capacitance only) unless they say otherwise, and CI means the clean-clone run of commit d115087 on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - With I and Q cells interleaved, the I and Q filter outputs run side by side across the array. 11 fF from IN to QP raises the image ratio at tt from 1.28% to 2.7%.
     - high
     - The output trunks run on metal4 with a VSS line between the I and Q trunks, and a grounded metal3 patch lies under every place where a trunk crosses other lines. Short trim extensions equalise the four outputs' extracted totals, the ring's wrap-around from A0 to QN included.
     - ``iqcap`` in ``signoff/core.toml`` reads the extracted netlist (own rows ``iq_coupling``, at most 2 fF, and ``output_cap_balance``, at most 1.5 fF): 0.363 fF and 0.038 fF in CI, on totals of 56.8 fF. The image ratio on the extracted array is held by ``image_ratio_array`` with eight samples at every corner, ``image_ratio_hot`` at ss and 85 C, and ``image_ratio`` in ``frontend``.
   * - LR-2
     - CI took about 38 minutes on 8 cores (219 CPU-minutes), with ``ac`` computing 168 points a state, faults rerunning whole transients, and an extracted netlist still to come.
     - high
     - ``ac`` solves one operating point a state (``keepopinfo``), which took the run at tt from 80 to 44 s. Three single-frequency analyses would each solve the operating point again, so it keeps the one sweep whose grid holds all three frequencies. ``func`` registers a code every cycle over 170 ns and ``wake`` stops at 240 ns, with the figures unchanged. The Q-axis fault aims at ``core_phase_tt`` (one ``ac`` run at tt) and the layout fault at LVS. The extracted slowdown was measured at tt before the layout key went in, with other runs sharing the machine during the extracted ones: ``ac`` 44 to 60 s with the core as drawn, and ``func`` 63 to 83 s and ``wake`` 77 to 102 s with the first drawing.
     - The run times and the CPU time of CI, in the README.
   * - LR-3
     - ``ac_post.tcl`` and ``step_post.tcl`` need the gm devices and the cells' inner nets by their schematic names, which extraction does not keep.
     - medium
     - ``gm`` opens ``vm_core`` in place and stays on the schematic, and prints every gm device's current. ``step`` reads the switch sources of the first cell of each bit, which the layout script labels in the top cell, and saves both their schematic and extracted names.
     - ``gm`` at every corner (own row ``gm_follows_replica``) and ``step`` at every corner and at ss and 85 C (own rows ``switch_source``, ``switch_source_hot``, ``vcas_step``, ``vg_step``), all with the extracted core in place.
   * - LR-4
     - Magic's generator draws res_high_po only at the kit's five widths, so the filter's 4 um resistors would have come out at 241 instead of 350 ohm.
     - medium
     - Every res_high_po of every block is re-sized to a kit width as one instance, the filter's to 5.73 um. The filter's resistors later went to 331 ohm, 5.73 x 4.55 um, to centre the filter for the extracted capacitance (design notes).
     - LVS of the drawing in ``signoff/core.toml`` (644 devices match). On the schematic after re-sizing, ``frontend`` gave 1.26% at ss and 85 C and 1.05% at ff and -40 C. On the extracted core, ``make crossings`` gives 0.51 to 1.28% over the five crossings (``doc/crossings.md``).
   * - RV-1
     - The 124 gm devices spread by 10 to 12% within a sample, and their mean moved from 27.0 to 35.8 uA between samples because one replica device sets it. Eight samples showed at most 0.85 degrees, and the tail was unknown.
     - medium
     - ``make mc`` takes 30 samples at each corner and ``doc/mismatch.md`` records them. The unit gm devices keep their size, because mismatch adds 0.41 to 0.51 degrees against the 1.2 that the budget gives it. The replica is now eight units, which took the spread of the array's mean current from 10 to 12.5% to 4.5 to 5.9%.
     - ``make mc`` (90 samples, worst 1.12 degrees, none above 2.5), and in CI the eight samples of every ``ac`` row at each corner.
   * - LR-5
     - ``model_match`` compares two scalar RMS phase errors. A model that ignores its table and gives ideal steps passes it, and a model that reads its table one code late gives the same 64 errors reordered. Gain is not compared.
     - medium
     - Own rows on the largest per-state phase difference between the model and the transistors at 2.44 GHz, with no offset removed (``model_phase_diff``, at most 0.55 degrees), and the largest per-state gain difference (``model_gain_diff``, at most 0.10 dB). The ``model`` bench also prints the least such difference that any model of ideal steps could reach, whatever its offset and gain: 0.60 to 1.00 degrees and 0.11 to 0.20 dB over the three corners.
     - The planted fault ``model_one_code_late`` (the model one code late) fails ``model_phase_diff`` with 6.66 to 6.84 degrees over the three corners in the CI run of commit 3f0879e, while its RMS difference of 0.24 degrees at tt would pass ``model_match`` (scratch run at commit 286c159, recorded in the model records under Planted faults). Without faults the same CI run gives 0.313 to 0.461 degrees and 0.068 to 0.082 dB.

Review of the built IP
----------------------

With every row met on the extracted core, the built IP was read again as a design review reads it: the leaf netlists, the layout script and its GDS, the benches and the documents, with via cuts counted in the GDS, the core's ground modelled by hand, and scratch simulations (an operating-point scan at ss, the core extracted with and without wire resistance at tt, and ``vm_bias`` alone waking up with capacitance on IREF). CI below means the clean-clone run of commit b80076a on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - Each row of the core reached its TAP, SUMP, SUMN and VSS trunks through one via2 and one via3 cut. A parked row puts 1.02 mA at tt and 1.11 mA at ff through its TAP stack, 2.1 to 2.3 times the kit's 0.48 mA a cut.
     - high
     - The core's supply and row wiring is redrawn with via arrays on every row stack (six cuts on TAP, nine on VSS), wider VSS rows, the TAP trunk sized for the gain taper's 3.2 mA at ff, and a metal5 grid. The currents, widths and cuts are in a table in the design notes.
     - ``make em`` in CI (``tests/em_check.py``, tested by ``tests/em.test``) measures the 188 listed paths in the built GDS against half the kit's limit at 90 C: no path over its limit, with the TAP trunk the tightest at 94%. The tightest is the TAP trunk at 94%.
   * - BR-2
     - The array's ground was 0.3 um metal2 in each row, reached through single cuts from one pin, so the gm sources sat 10 to 23 mV above it. With wire resistance the core gave 9.45 against 10.22 mA and -5.47 against -3.52 dB at code 0 at tt.
     - high
     - A metal1 plate over each cell's gm sources, VSS rows of 1.53 um, both shields with a VSS pin, and a metal5 grid of six straps reaching the rows through via arrays. In a scratch .op of the resistive extraction the gm sources' metal rises at most 0.68 mV at tt and 0.79 mV at ff above the pins.
     - ``make ground-drop``, outside CI (design notes): at commit b80076a the supply current reads -2.09% and the average gain -0.98 dB against the capacitance-only core, and the highest gm source terminal 4.23 mV, against -7.59%, -1.91 dB and 21.0 mV before the redraw. The record misses the plan's 1% and 0.3 dB, which stands in ``signoff/pending``.
   * - BR-3
     - In power-down the IREF line charges to the reference's supply, and at EN its charge reached NRG. With 2 pF on the line FC ended 27 ns early and VCAS was 60 mV high 150 ns after EN, while the wake-up row still held by chance. The bench's reference source had no line capacitance.
     - medium
     - The bench's reference source carries 2 pF in every bench. At EN the IREF switch stays open and NRG pulled low for 9.3, 11.5 and 7.9 ns (tt, ss, ff) while an unmirrored diode clamp drains the line, and the fast-charge timer charges from a mirror of its own. FC now ends within 3.3 ns of its time without the line, never earlier, and holds so up to 4 pF at ff (design notes).
     - ``wake`` at every corner with the 2 pF line (row ``wake_time``): 60.25, 77.87 and 48.36 ns at tt, ss and ff. ``stab`` also opens the reference unit's loop through the line (``iref_line_pm_deg``, 76.45 degrees at ss in CI).
   * - BR-4
     - With EN high the register was clocked at 50 MHz whether the code changed or not, and the 48th and 49th harmonics fall at 2.40 and 2.45 GHz.
     - medium
     - The clock gate opens only while EN is high and the decoded state differs from the registered one, so a held code leaves only the gate's latch toggling. Giving the logic its own supply pins comes with the drawn macro.
     - The logic bench counts the register's clock pulses over 100 held cycles in four codes (own row ``idle_clock``, at most 0): 0 pulses, against 100 on the RTL before. It checks on every edge that a change of state gives exactly one pulse and no change none.

Review of the plan for the macro and the gain taper
---------------------------------------------------

The plan with its sections on the drawn macro and the gain taper was read against the built IP, by reading and hand calculation. The cases below are repaired in the core and the bias now. PR-2 and PR-4 belong to the drawing of the macro and to the taper, and the next steps take them up.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - The plan drew the macro around the core as it was, with 0.55 to 1.1 mA through single cuts at ff, one 0.8 um VSS pin at 5.4 mA/um, and a capacitance-only sign-off that would pass the macro with BR-1 and BR-2 still there.
     - high
     - The core is redrawn as under BR-1 and BR-2, with a VSS pin 2.8 um wide on each shield.
     - ``make em`` in CI, the ground-drop record, and ``iqcap`` on the redrawn core in CI: ``iq_coupling`` 0.363 fF and ``output_cap_balance`` 0.011 fF.
   * - PR-3
     - Holding the IREF line near its operating voltage in power-down sinks the whole 50 uA reference, and absorbing its charge through the mirror at EN pulls PB down and ends FC within a few ns.
     - high
     - The line is left open in power-down. At EN a fixed delay from ENI keeps the switch open and NRG low while a clamp that PB does not mirror drains the line, and the timer's current comes from its own mirror.
     - ``wake`` at every corner with 2 pF (as BR-3), and the own row ``iref_pd_current`` on what the reference source gives the opened pin in power-down, at most 0.1 uA at ff: 0.0009 uA.
   * - PR-5
     - Metal5 over one second-stage capacitor of the filter adds about 5 fF to one node, about 1.3% of image ratio.
     - medium
     - The metal5 grid starts 4.7 um above the filter's capacitors and covers none of them, and its straps sit 7.9 um from both the I and the Q trunks.
     - ``iqcap`` in CI (``output_cap_balance``, 0.011 fF) and the image ratio rows on the redrawn core: ``image_ratio_array`` at most 1.59% at tt with eight samples, ``image_ratio_hot`` 1.00% and ``image_ratio`` 1.23%. The spread row on the filter's inner nodes comes with the macro's extraction.

Review of the repaired IP
-------------------------

After the repairs of BR-1 to BR-4, the repaired IP was read again with a clean-clone CI of commit 912ffc2 and scratch simulations: the ``ac`` deck of one ss sample cut to four states with its solver options varied one at a time, the ``p1db`` staircase at tt with every stage saved, ``wake`` at ss with several line capacitances, ``make crossings``, and ``pd`` at two crossings with the logic on a supply of its own. The sign-off's cost is taken up here (RR-1, RR-2, RR-6). RR-3, RR-4, RR-5 and RR-7 belong to the work on the input compression point, which comes next. CI below means the clean-clone run of commit 5e889fe on 2026-12-21, and the run of 912ffc2 beside it is a clean clone of that commit run on the same machine in the same session.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - Sign-off cost. A clean-clone CI of 912ffc2 took 44.7 minutes and 12,058 CPU-seconds on one machine, and in its ``ac`` runs 1,113 of 1,792 operating points fell back to dynamic gmin stepping, all 64 at ss. A state costs about 2.7 s at ss, of which 1.45 s is the operating point.
     - high
     - Every bench prints ``op_fallbacks``, counted in its own log. The cause of the fallbacks was looked for with the blocks solved apart (design notes, "The operating points still fall back to gmin stepping"): the whole IP converges in 11 iterations once the bias, the drivers and the buffer's tail are ideal sources, and each of the three brings the fallbacks back on its own. Three recorded attempts on the whole deck (the nodeset removed, ngspice's sparse solver, a short-channel tail) left the count between 1 and 64 of 64 a run, so the cause stands open in the design notes and ``op_fallbacks`` stays above 0. ``make ac`` builds neither the flow nor the logic's netlist and runs at tt and 27 C alone. The transients take the largest step that keeps their figures (design notes).
     - Clean clones of 912ffc2 and 5e889fe run one after the other on one machine (README, "Sign-off cost"): 8,593 against 7,999 CPU-seconds and 28.7 against 27.4 minutes, a cut of 7% where half was the target, so RR-1 stays open. ``op_fallbacks`` in CI: 1,113 of 1,792 in ``ac``, 137 of 192 in ``core``, 33 of 64 in ``macro``, 177 of 255 in ``model``, and 0 to 4 a run in the other benches.
   * - RR-2
     - ``vecmod`` carries ``.nodeset v(xbias.enr)=1.8``, an initial guess inside the product's netlist that the ``gm`` deck must lift to its top level.
     - medium
     - The nodeset goes only once every corner and sample converges without it and without a fallback. Without it the ``gm`` deck at ss converged directly, but the 64-state deck fell back as often (attempt 1 in the design notes), so it stays.
     - Open. The ``ac`` runs of CI print their ``op_fallbacks``: the 28 runs fell back in 12 to 64 of their 64 operating points, 1,113 in all, the same count as at 912ffc2.
   * - RR-6
     - ``make crossings`` at 912ffc2 failed 2 of its 25 runs: at fast_cold and slow_low_passives ``pd`` prints ``iref_pd_ua`` near 8e-6 uA, and the sign-off refused it as a figure that seems to lack its unit's prefix.
     - low
     - The ``pd`` bench lists ``iref_pd_ua`` in ``as_printed``.
     - ``make crossings`` with the benches of commit 5e889fe: none of its 25 runs failed, and ``pd`` judged ``iref_pd_ua`` at 8.70e-6 uA at fast_cold and 7.62e-6 uA at slow_low_passives.

Review of the plan for sign-off cost and input compression
----------------------------------------------------------

The plan's sections on sign-off cost and input compression were read against the record above and the built IP, by reading and hand calculation. SC-1 and SC-2 belong to the input compression point.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SC-3
     - Three single-point analyses a state each solve the operating point again, which costs more than the 168-point sweep while an operating point costs about 2 s.
     - medium
     - A side-by-side run decided: the sweep stays (design notes, "The 64-state sweep stays"), so the datasheet's band plots keep coming from the ``ac`` run.
     - ``ac`` at tt and 27 C without mismatch, side by side on one machine: 148 CPU-seconds for the sweep (40 of 64 operating points fell back) against 314 CPU-seconds for three single points (120 of 192).
   * - SC-4
     - The nodeset of ENR fixed a first-guess failure at tt, and the trials of RR-1 kept it, while a 1e12 ohm shunt is about gmin and could not expose a nearly floating node. BP and BN moving over their loads points at NB and the bias.
     - medium
     - ``vm_bias`` and the buffer were solved apart first. With the nodeset the ``gm`` deck at ss fails in the buffer, without it in 37 iterations it converges. The buffer alone fails in 17 of 30 bias points at ss, because its pair runs at low overdrive on a saturated tail, and the bias alone converges in 44 iterations, with a fragile reference input where the IREF switch closes M21's gate onto its drain with no current through it. A 100 kOhm shunt on every node makes the failing state converge, which shows that the iteration lacks conductance at high-impedance nodes, and a shunt that large is no fix.
     - The scratch decks and the attempts of the design notes; ``op_fallbacks`` in CI.
   * - SC-5
     - Ending each transient where its figure is read would cut the ``p1db`` staircase after -12 dBm, while the compression work needs levels to -6 dBm and above.
     - low
     - Every transient keeps its levels and windows, and the staircase its levels to +4 dBm. Only the time step was chosen, from runs side by side at tt.
     - The design notes' table of the steps tried. In CI ``p1db`` runs its staircase to +4 dBm at 20 ps and reads -14.37 dBm at tt as at 912ffc2, and every row moved by less than 1% from its figure at 912ffc2 except ``vg_step`` at ss, from 0.082 to 0.083 mV, one count of its last digit.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS-1
     - The datasheet said a held code or power-down puts no 50 MHz line on the supply; the gate's latch still switches every CLK edge.
     - low
     - It now says CLK's harmonics remain; stop CLK.
     - Read in ``vm_ctrl``; nothing run.
