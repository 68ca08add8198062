Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it at
the worst corner. Findings 1 to 10 come from that review and cases A to C from a second reading
of the plan. The figures in the first table are those of the first cut: "signoff run" is
``signoff run signoff/ook_tx.toml`` at commit 274ce32, and "make blocks" is the block benches
at commit e3608bd (the circuits are the same at both), all on the schematic with estimated wire
loads. The first cut was then reviewed (findings 11 to 17), the start-up fix changed the
architecture and had a review of its own (findings 18 to 24), and the core was drawn. The
real-number model, the trim search and the carrier tap had a review of their own (findings 25
to 34), and so did the reading of the device voltages (findings 35 to 40) and the set stack
current (findings 41 to 48). The turn-off was then changed and reviewed (findings 49 to 54).
The later tables name the runs that close their findings, most of them on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 1
     - At ss_cold the stack has about 0.15 V of overdrive, so a pair sized at tt starts in 12
       to 22 ns.
     - blocker
     - Pair sized at ss_cold with the PMOS at minimum length. The planned 24 mS (PMOS 560 um,
       NMOS 190 um) gave 7.1 mW average at tt, so the pair was scaled to 403 um and 136 um and
       the tank capacitance cut with a 33 nH coil. Start-up, not gm, is the binding figure.
     - stack_gm (make blocks), key_fast at ss_cold, average_power
     - gm_n + gm_p 18.4 mS at 0.60 mA (ss_cold), 62.4 mS at 4.50 mA (tt); t_on 8.62 ns at
       ss_cold; 5.84 mW at tt
   * - 2
     - Header and footer sized for a 5% drop degenerate the pair (gm R_on of 0.8 to 1.3).
     - major
     - Each switch at most 8 ohm at ss_cold. Both are 600 um at L = 0.15 um, equal in gate
       area.
     - switch_ron (make blocks), key_fast at ss_cold
     - header 6.85 ohm, footer 1.40 ohm at ss_cold (gm R_on 0.06)
   * - 3
     - Code 100 leaves three steps on one side, so the best code at ff_hot misses 450 MHz by
       1.2% to 1.8%, and binary steps shrink by 20% across the bank.
     - major
     - Equal large units with binary weights, every step held at or below 1.8% at ss_cold.
       The spread measured is set by the pair's drive rather than the MIM corner (+2.1% at
       ss_cold, -4.0% at ff_hot), so 450 MHz at tt lies between codes 001 and 010.
     - channel and trim_step at every corner and over 10 samples
     - error at most 0.10% (ff_hot, code 101); largest step 1.74% (ss_cold); span 10.0% at tt.
       The opposite-cap crossings have not been run (open)
   * - 4
     - The shunt MIM loads tank_p alone, so the nodes swing unequally and output power at
       ss_hot falls below -6 dBm.
     - major
     - Balance MIM on tank_n, sized per case B, and six more fixed trim units on tank_n to
       match the resistive load of the match.
     - keying (both tank amplitudes), reach, channel at tt
     - tank_n/tank_p 1.14 at tt, 1.00 at ss_cold, 1.30 at ff_hot (the last is outside the
       plan's 20%, open); reach +4.15 dBm at ss_hot
   * - 5
     - A critically damped tank needs 1.9 ns to fall 30 dB, and the damping switch has only
       about 0.1 V of overdrive at ss_cold.
     - major
     - tx_damp is 400 um, sized at ss_cold at the stack's DC level. It reads 334 ohm at the
       level the tank settles to after the edge, and a wider device did not shorten the
       decay.
     - damp_ron (make blocks), key_clean at every corner
     - 35.2 ohm at 0.74 V, ss_cold; t_off at most 5.12 ns (tt), 3.69 ns at ss_cold
   * - 6
     - The model had no kick amplitude or compression law, so it could miss the transistors by
       1.1 to 1.8 ns.
     - major
     - Not built yet: the model will carry the kick, da/dt = sigma a (1 - a^2/A^2) and the
       match lag, fitted from block benches at the same corner.
     - model_agreement
     - open (signoff/pending)
   * - 7
     - After the single zero bit the next burst enters the envelope window, so t_off reads
       19.5 ns on a good circuit.
     - minor
     - t_off is searched only up to the next rising edge less half a carrier period, and the
       measurement fails if the envelope is still above A/31.6 there.
     - tests/test_meas.py (burst after a single zero bit, envelope still high)
     - passes; t_off of the second burst reads 3.04 to 4.63 ns in the signoff run
   * - 8
     - At R_in = 150 ohm the tt power misses 0 dBm, and at 100 ohm and 2 mA the swing is short.
     - minor
     - R_in held between 100 and 130 ohm by the match and its own row.
     - match_input at every corner, reach_typical
     - R_in 115.4 to 124.9 ohm; +5.92 dBm at tt
   * - 9
     - A power-up trim search that forces the carrier would put mA into idle and a carrier into
       every zero of the benches.
     - minor
     - Not built yet: reset and bypass hold the force signal low and pass the trim pins through,
       which is the state every bench runs in today.
     - logic_reset, idle
     - idle 0.063 uA at ff_hot; logic open (signoff/pending)
   * - 10
     - The CPU budget left out several runs.
     - minor
     - Every run counted. On the schematic the whole spec check, mismatch samples included,
       takes minutes on 8 cores, well inside 30.
     - the CI log's time
     - 140 s for the spec check in the signoff run
   * - A
     - Rows required on the extracted core can pass on a schematic core with no wiring, because
       no bench includes an extracted netlist.
     - major
     - Not built yet. When the core is drawn, every ook_tx bench includes the tx_core netlist
       extracted in the same run and fails without it, and an estimated load is removed only
       where that netlist replaces it.
     - tx_core_layout in signoff/pending
     - open
   * - B
     - The match coil cancels the shunt MIM at tank_p, so a balance MIM equal to the shunt
       loads tank_n with 3.4 pF that tank_p does not see.
     - major
     - The match bench reports the net capacitance at the match input, and the balance MIM
       equals it. The tank was tuned by simulating the whole macro, so no hand budget of the
       shunt enters the carrier.
     - match (c_in_pf, c_bal_pf), channel at every corner
     - 0.664 pF at the input, 0.664 pF balance at tt
   * - C
     - An alterparam loop over the trim codes could draw new mismatch for each code, so one
       sample mixes eight chips.
     - major
     - The channel deck sets the trim pins with alter on their sources, with no reset between
       codes, and measures code 100 again at the end.
     - channel_repeat at every corner and channel_repeat_mismatch over 10 samples
     - repeat error 0% at every corner and sample

Review of the first cut
-----------------------

One reviewer who had no part in the design read the first cut and ran its benches with the trim
pins or the corners changed in a copy of commit 3edd148. "signoff run" below is
``signoff run`` on signoff/ook_tx.toml and signoff/tx_core.toml at commit 826c335, with the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 11
     - Keying held code 100, but channel trims ss_cold to code 001, where start-up took 10.48 ns
       (9.14 ns at 010, 11.52 ns at 000). The stream decks held code 100 too, and at code 001
       PRBS7 at 100 Mb/s had 32 errors at ss_cold.
     - blocker
     - Keying, stream and stream100 sweep the codes in the same run and sample and key at the
       code nearest 450 MHz. Start-up was regained by the kick units of tx_kick, and the pair
       cut to 75% (doc/failures.rst, Start-up at the trimmed code, three attempts).
     - key_fast, key_fast_mismatch_ss_cold, stream, stream_100_every_corner
     - start-up at most 4.41 ns (ss_cold, code 011), 4.44 ns over 20 samples at ss_cold; no
       error at 50 or 100 Mb/s at any corner (signoff run)
   * - 12
     - Margins were thin where they bind (5.84 mW against 6 at tt, no start-up margin at the
       trimmed code), and capacitance-only extraction shows no resistance.
     - major
     - The kick gives start-up 4.6 ns of margin at ss_cold on the extracted core, and the 75%
       pair cuts the average power. The stack's series path has a wiring budget worked out from
       the drawn geometry.
     - average_power, key_fast, core_key_fast, the datasheet's resistance budget
     - 5.15 mW at tt; 4.41 ns at ss_cold; series wiring 1.03 ohm (1.68 ohm at res high)
       against the 2.75 ohm that cost 0.38 ns in the first cut (signoff run, layout/rbudget.py)
   * - 13
     - The carrier was pushed by about -130 MHz/V, and the pair overdrove the tank (tank_n -
       tank_p up to 3.5 V at ff_hot) far beyond the 1.98 V that the devices stand.
     - major
     - The 75% pair drives less, and the carrier is re-centred with the coil, not with MIM.
       The peak voltage between any two terminals of the pair, the damping switch, the header
       and the footer is printed as the stretch row device_voltage. No change within the
       technique brings it under 1.98 V, so it stays open.
     - device_voltage at every corner, channel_supply_ends
     - -96 MHz/V at tt (code 100: 473.6 MHz at 1.62 V, 438.9 MHz at 1.98 V); device peak
       3.19 V at ff_hot, 2.44 V at tt (signoff run, missed, stretch)
   * - 14
     - Channel misses at the crossings, because three bits of at most 1.8% span 12%, which
       cannot absorb the MIM's +/-11% with supply, process and temperature.
     - major
     - The crossings are run by ``make crossings`` and recorded in the datasheet. The supply
       ends and ff, 1.98 V, 0 C are met and kept as rows. The opposite passive corners and ff
       at 1.62 V miss and are listed with this arithmetic. No start-up or power margin was
       spent on them.
     - make crossings; channel_supply_ends, channel_ff_cold; signoff/pending
     - met at the supply ends (at most 0.44%); missed by 5.74% to 7.40% at the opposite
       passive corner and by 2.74% and 3.16% at ff, 1.62 V (make crossings at 826c335)
   * - 15
     - Mismatch was sampled only at tt, where start-up had 7 ns of margin.
     - major
     - Own rows at ss_cold: key_fast and key_clean over 20 samples, channel and trim_step over
       10.
     - key_fast_mismatch_ss_cold, key_clean_mismatch_ss_cold, channel_mismatch_ss_cold,
       trim_step_mismatch_ss_cold
     - at most 4.44 ns, 4.68 ns, 0.38% and 1.65% (signoff run)
   * - 16
     - core_tank drove the switch and damping gates from ideal sources.
     - minor
     - core_tank feeds the whole tx_core from tx_driver, behind a 1 kohm data source with
       100 ps edges.
     - make blocks
     - see Block benches
   * - 17
     - Idle current at the cold corners is a few pA, printed in uA, which reads as a figure
       missing its prefix.
     - minor
     - The idle bench lists idd_ua as printed as it is.
     - idle_every_corner
     - 0.0001 uA at ss_cold, 0.065 uA at ff_hot (signoff run)

Review of the kick
------------------

The kick units change the start-up architecture, so one reviewer who had no part in them read
the specification and the plan and worked cases through the change on a schematic copy
(pair at 75%, 38 nH coil, 400 um damping switch). Findings 18 to 24 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 18
     - core_tank and stack_gm still described the old tank (33 nH, no kick), so a model fitted
       from them would be wrong by about 4.6 ns in start-up at ss_cold.
     - major
     - Both use the 36.4 nH coil, and core_tank instantiates tx_core with its kick units,
       driven by tx_driver. driver_delay carries the kick units and the tank MIM.
     - make blocks
     - see Block benches
   * - 19
     - Start-up at ss_cold depends on the kick: with the kick units returned to vss it took
       12.5 ns (18.5 ns after a single zero), and the small-signal growth rate is 0.16 per ns
       against the plan's 0.6.
     - major
     - Kept, and stated in the datasheet as a change from the original design. The kick comes
       from the switch gate edges, with no tail current, so the technique stays. The budget is
       now the kick plus growth.
     - key_fast and key_fast_mismatch_ss_cold at every corner and sample; fault_circuit_keying
       (a narrow header driver, which slows the kick edge)
     - 4.41 ns at ss_cold; with the fault, 12.42 ns at ss_cold, caught (signoff run); 4.43 and
       13.05 ns at commit 555d33c
   * - 20
     - 0.92 pF more on each driver output put the on/on_b skew at 99 ps at ss_cold (budget
       50 ps) and let the header conduct after damp closed at ff_hot.
     - minor
     - The driver chains were resized (doc/failures.rst, Driver load from the kick units).
     - driver_delay at every corner
     - skew at most 45 ps; damp rises 117 to 231 ps after the last switch opens
   * - 21
     - key_clean was read at two carrier phases, and over a phase sweep the decay ranged 3.2 to
       5.6 ns.
     - minor
     - Keying now has four falling edges at different phases, and the damping switch is 80 um,
       which gave the shortest worst decay over widths of 28 to 100 um.
     - key_clean and both mismatch rows
     - at most 4.67 ns over four phases, 4.68 ns over 20 samples at ss_cold (signoff run)
   * - 22
     - The decks keyed at a fixed code that no corner trims to after the change.
     - minor
     - The in-run code search of finding 11.
     - keying, stream and stream100 print their code
     - codes 011, 100, 011 and 101 at tt, ss_hot, ss_cold and ff_hot (signoff run)
   * - 23
     - Channel at 1.98 V and 0 C sits on the top code, and tt at 1.62 V on the bottom one.
     - minor
     - The range cannot cover both ends and every passive corner. The supply ends are held as
       rows where met, and the misses are listed.
     - channel_supply_ends, channel_ff_cold, make crossings
     - 0.19% at ss, 1.98 V, 0 C (code 111), 0.24% at ff, 1.98 V, 0 C (code 111), 0.44% at tt,
       1.62 V (code 000) (signoff run)
   * - 24
     - Comments still gave the old sizes, and the core's configuration did not yet hold
       tx_kick.
     - minor
     - Comments brought up to the sizes; tx_kick is in the core's schematic list and its
       layout.
     - lvs
     - LVS matches (signoff run)

Checked and found sound by that review: the reversed kick at the falling edge does not lengthen
the decay (5.45 ns with the kick against 5.62 ns without, over phase at ss_cold), the damping
gate is at half swing 130 to 230 ps before the switch gates on a rising edge, a 1% mismatch
of the kick units moves the differential kick by 0.5%, and supply ripple reaches the tank
through the kick units at about -60 dB.

Review of the model, the trim search and the carrier tap
--------------------------------------------------------

The real-number model, its bench, the trim search and the carrier tap were then reviewed by a
reviewer who had no part in them and worked cases through the committed runs and runs of their
own. The figures in the last column come from the signoff run at commit 555d33c unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 25
     - The growth was fitted on the envelope at tank_p, which the common-mode step of the
       supply edge dominates (0.53 V of envelope at tt), so the fitted rate of about 3 per ns
       came from the detector and not from the loop.
     - major
     - Kick, growth, decay and match lag fitted on half the difference of tank_p and tank_n.
     - model_agreement
     - 0.08 ns at tt, was 0.19 ns
   * - 26
     - Only the edge from idle was fitted, while the edge after one zero bit binds: at ss_hot
       it takes 3.25 ns against 1.95 ns from idle, and the model was 1.46 ns fast there.
     - major
     - The block benches key a one, one zero bit and a one. The model carries the tank's common
       mode and sets the kick and the growth at each edge between their two fitted values.
     - model bench at every corner (t_on_error_ns printed everywhere, gated at tt)
     - 0.29 ns at ss_hot, was 1.46 ns; 0.35 ns at ss_cold, 0.27 ns at ff_hot
   * - 27
     - The saturating law fitted between 25% and 75% of A was 0.9 ns late at 90% at ss_cold.
     - major
     - Fitted up to 90%, where start-up is timed.
     - model_agreement at ss_cold (printed)
     - 4.74 ns on the model against 4.43 ns, was 0.83 ns apart
   * - 28
     - The model's envelope was averaged over a carrier period a second time when measured.
     - minor
     - Measured as modelled.
     - model_key_clean
     - 4.11 ns on the model against 4.25 ns at tt
   * - 29
     - The replayed switch gates ramped about 0.1 V across each burst.
     - minor
     - The held level is repeated up to the next edge.
     - model bench
     - none left
   * - 30
     - f(code) from the core bench runs 0.13% to 0.26% below the keying deck's carrier at the
       same code, so the model can pick the other code of a near tie.
     - minor
     - None in the model. The replay leaves out the carrier ripple on the switch gates, and the
       search on silicon counts the real carrier. The bias is stated with the model.
     - model bench prints code and transistor_code
     - the same code on both at every corner; code 011 at 449.5 against 450.6 MHz at tt
   * - 31
     - The 99% bandwidth over the whole spectrum is set by the second harmonic at rf_out
       (565 MHz on the keying record at tt), which the model lacks.
     - major
     - The bandwidth is taken below 1.5 times the carrier, and the core bench prints the second
       harmonic.
     - occupied_bandwidth (stretch), a test with a harmonic in tests/test_model.py
     - 204 MHz at tt; second harmonic -20.2 dBc at tt and -14.7 dBc at ff_hot
   * - 32
     - With no carrier the search ended with done, code 000 and no flag, and the OR of the
       data into the macro's data pin and the tap enable existed in no file.
     - major
     - A code more than an eighth of the target away is rejected. With none left, trim returns
       to trim_pin and fail is asserted. The search drives data (tx_data OR force) and tap_en
       itself, so both go through the flow.
     - logic_bench (dead carrier, dead codes, open tap, distant table), flow rows
     - 0 failed checks; 0 violations, slack 0.606 ns slow and 0.183 ns fast
   * - 33
     - The tap's start-up was never run, because its bench raised tap_en before the operating
       point.
     - major
     - tap_en rises with the data edge from the off state, and the start-up is a row.
     - tap_start at every corner
     - 2.44 to 5.23 ns
   * - 34
     - With the tap on at ff_hot the squarer's gate reached about 2.28 V against the 1.98 V
       rating.
     - minor
     - A capacitive divider, returned to a copy of tap_en, and a header opened only after it.
     - tap_device_voltage at every corner
     - at most 1.93 V (ff_hot)

Checked and found sound by that review: the model's parameters come only from the driver and
core block benches at the run's corner, the keying deck gives only the data edges and the
comparison, leaving the carrier ripple out of the replay moves the core bench's start-up by at
most 0.03 ns against the keying deck's first edge, the lag fit reproduces the 90% time at
rf_out, Welch's estimate agrees with one periodogram of the whole record, a carrier phase set
by each kick matches the transistors within 1 to 10 degrees, the target of 1800 counts and the
synchroniser's sampling at 520 MHz, count saturation (4095 counts is about 1 GHz), ties and
bypass, and the tap's load on the carrier (0.044% at tt).

Review of the device-voltage proposal
-------------------------------------

Before the device-voltage rows were built, one reviewer who had no part in the design got only
the specification, this document and a proposal: keep the circuit, read every rated pair of the
core and the driver's output stages through a stress record with nine falling-edge phases, list
the rows as out of reach with attempts 1 to 4 of doc/failures.rst (Device voltage beyond the
rating), stop the carrier across the trim search's code changes, and, as a later change, set
M2's current from a replica through an AC-coupled gate. The reviewer built an approximate core
from the proposal's sizes in ngspice with the PDK's models (2.71 V settled at ff_hot against
2.76 V on the extracted core, start-up 6.2 ns at ss_cold against 4.43 ns), so the figures of
the first four rows come from that bench and show direction and size, not sign-off values. In
the last column, "signoff run" is ``signoff run`` on signoff/ook_tx.toml at commit 2b8023d.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 35
     - The AC-coupled M2 with a 2 mA replica bias and the idle tank held at its on level
       still settles at 2.25 V at ff_hot and 1.98 V, with tank_n at 2.61 V against ground,
       and slows start-up at tt from about 1.5 to 4.3 ns.
     - major
     - Not adopted as a device-voltage fix. The failure note now states what a fix needs: a
       stack current set by a reference and switched with the data, within the idle budget,
       and a turn-off that does not dump the coil current into the tank.
     - device_voltage rows on the stress bench, for any later candidate
     - reviewer's bench; no candidate built
   * - 36
     - A tank held at 1.24 V while idle leaks 0.74 uA at ff_hot through the header and M1
       (1.24 uA at a 1.0 V hold), so about 0.9 uA, not 1.6 uA, is left for a reference.
     - major
     - No hold was built. The budget for a later change is 0.9 uA, and a 0.42/2.7 um replica
       at 1 uA gave 1.72 to 2.08 mA in M2 from ss_cold to ff_hot in the reviewer's bench.
     - idle_current at ff_hot
     - 0.34 uA at ff_hot, unchanged (signoff run)
   * - 37
     - The idle tank floats up to the supply (1.98 V at ff_hot), so the first edge adds a
       common-mode step. Holding it at its on level brought the first-rise tank_n at ff_hot
       from 3.36 to 2.72 V in the reviewer's bench.
     - major
     - Not built in this circuit: it would leave the settled swing (2.76 V at ff_hot) above
       the rating and costs 0.74 to 2.76 uA of idle current. Kept as part of the later change.
     - stress v_tank_first_v and device_voltage
     - first rise 3.03 V, settled 2.76 V at ff_hot (signoff run)
   * - 38
     - At 1.62 V the device peaks (2.06 V at tt and ss_cold, 2.21 V at ff_hot) exceed the
       rating with the settled difference at 1.52 to 1.80 V, so single-ended excursions
       (tank_n above tank_p's swing, vtop and vbot pushed past the rails at turn-off) carry
       them, and equal node loading was not tried.
     - major
     - Tried as attempt 7 (120 ohm through 20 pF on tank_n): 2.59 V at ff_hot, and ss_cold
       left the channel and did not start within 60 ns. The stress bench prints the worst
       device and pair of every run, and the datasheet lists them by corner.
     - stress bench, device_voltage
     - M1 drain to source 2.06 V at ss_cold, at a falling edge (signoff run)
   * - 39
     - The largest junction forward bias (0.62 V at ff, 1.98 V, 0 C) is printed and not gated.
     - minor
     - The specification sets no junction limit, so it is an own stretch row,
       junction_forward, recorded in the datasheet at every corner. Its cause is the same
       swing and turn-off as device_voltage.
     - junction_forward
     - 0.25 to 0.62 V (signoff run, make crossings)
   * - 40
     - The driver's output stages have no margin at the 1.98 V end, since the kick units
       couple the tank onto on and on_b, which ring past the rails (2.12 V at ff_hot).
     - minor
     - None in this circuit. The rating is the PDK's and holds at every supply, and the ripple
       scales with the tank swing, so it is listed with device_voltage.
     - stress v_driver_peak_v
     - 2.12 V at ff_hot (signoff run)

Checked and found sound by that review: the nine falling edges leave at most 48 degrees of
carrier phase between them, which misses a smooth peak by about 0.03 V; the growth rate of
0.57 per ns matches (6.3 - 2.4) mS over twice the 3.44 pF that 36.4 nH needs at 450 MHz; and
a code change after two dropped reference clocks restarts the carrier as a rise after one zero
bit, not as a first rise. The reviewer found the claim that the limit is out of reach within the
technique not shown, because the first-rise step, the single-ended excess and a corner-tracking
limit from real devices had not been tried. Attempts 5 to 7 of the failure note (a mirrored
header with a precharged bypass, an earlier damp, equal node loading) were run after the review.

Review of the set stack current
-------------------------------

Before a reference block was built, one reviewer who had no part in the design got only the
specification, this document, doc/failures.rst and a proposal: a threshold-over-resistor
reference (tx_bias) switched with the data into a diode-connected replica of the footer, the
footer's gate passed from that replica rail by an nfet so that the footer limits the stack
current, vbot bypassed and precharged, damp closing first at tt and ff, on_b's low level above
vss, and the carrier re-centred with the coil. The proposal carried the figures of attempts 2
to 4 of doc/failures.rst (Set stack current from a replica). The reviewer ran small ngspice
decks of the replica, the pass device, the footer, a reservoir and a Vgs-over-res_high_po loop
at the corners, and did not run the core, any macro bench, the extracted core or a mismatch
Monte Carlo. Mismatch comes from the PDK's coefficient by hand.

The window is the range of set current in which start-up holds 9 ns and every pair holds
1.98 V, from the attempts' figures. Its upper bounds rest on two ff_hot points and are rough.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower bound (mA) and its case
     - Upper bound (mA) and its case
     - Window
   * - tt
     - 2.4, start-up 8.89 ns at 2.43 mA
     - about 3.2, 1.87 V at 2.43 mA
     - 2.8 mA +/-14%
   * - ss_hot
     - not shown below 3.7 mA (7.47 ns), reach not binding
     - about 5.0, 1.80 V at 3.70 mA
     - open above 3.7 mA
   * - ss_cold
     - about 3.6, start-up 7.99 ns with vbot precharged to 0 V
     - below 3.5, 1.99 to 2.01 V at 3.53 to 3.60 mA
     - empty
   * - ff_hot
     - not shown (6.09 ns at 2.40 mA)
     - about 1.2, 2.15 V at 2.40 mA
     - empty at the 2.3 mA target

Against it stands the spread of the current: the resistor sheet (+14/-15%), three sigma of
replica-to-footer mismatch (3.36 mV um over the square root of 15 x 0.15 um2 gives 2.24 mV, or
3.4 to 4.3% per sigma at a gm/Id of 15 to 19 per volt), and the reference's own tracking, which
gives 1.17 times its ff_hot current at ss_hot against the 1.39 wanted. Together that is about
+/-26% (+/-18% root sum square), so the window does not hold it at any corner, and at ss_cold
and ff_hot it is empty before any spread.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 41
     - No precharge of vbot meets start-up, decay and the rating together, even with an ideal
       rail. Precharged to 0 V, ff_hot gives 2.19 V on the first rise. With a diode
       precharge, ss_cold starts in 12.4 ns and the decay takes 6.80 ns at tt and 7.39 ns at
       ff_hot. Without one, start-up takes 11.2 to 13.5 ns.
     - blocker
     - Not built. The next circuit must precharge each bypass to its operating level and pass
       key_fast, key_clean and device_voltage at every corner with one scheme.
     - key_fast, key_clean, device_voltage
     - attempts 2 to 4, doc/failures.rst
   * - 42
     - The window counted only the tank difference. At ff_hot the tank's mean level is about
       1.3 V, so tank_n against 0 V holds 1.98 V only below about 1.20 V of settled
       difference, with nothing for turn-off. The trim bank's bias devices read 2.15 to 2.22 V
       after a fall and damp's gate to drain about 2.03 V while on.
     - blocker
     - Attempt 6 (a limit at both switches) was run in answer and centred the mean level:
       junction forward bias fell to 0.04 V and ff_hot to 2.02 V, but ss_cold did not start.
       Any later window is judged per pair, against vss as well as across the tank, as the
       stress bench reads it.
     - device_voltage, junction_forward
     - 2.02 V at ff_hot, no start at ss_cold (attempt 6)
   * - 43
     - A diode-connected replica drains its own reservoir while the branch is off: at ss_cold
       vbn falls from 0.76 to 0.42 V in 50 us with 20 pF, and no carrier starts after a long
       zero. Keeping the branch on costs 57.5 uA at ff_hot. Each edge takes about 1.6 pC, and
       droop times recovery is fixed at about 1.1 V ns.
     - blocker
     - Not built. A reference switched with the data needs a held bias that does not drain
       while idle, or a bias whose recovery fits a 10 ns bit, within 2 uA of idle current.
     - keying after 50 us of zeros and after one zero bit, PRBS7 at 100 Mb/s, with tx_bias as
       transistors
     - reviewer's reservoir decks
   * - 44
     - The 600 um footer at L = 0.15 um moves about 2.5 mA/V with vbot, so its current follows
       the replica only with vbot near vbn. This is the probes' -13% to +16% from target.
     - major
     - Not built. A replica of the whole stack at the footer's drain level, or the error
       counted in the window.
     - a set-current bench printing I_on against the replica at every corner
     - reviewer's footer deck
   * - 45
     - The window is narrower than the spread of the current (table above).
     - major
     - None in this form. The current that holds ff_hot under the rating cannot start ss_cold
       in 9 ns.
     - tx_bias mismatch rows at ff_hot and ss_hot, device_voltage, key_fast
     - window table above
   * - 46
     - At ss_cold the nfet pass brings on to 43% of the footer current 0.5 ns after the edge,
       and the tank_p kick falls to 47% of its size, which leaves about 1 ns of start-up
       margin on the schematic.
     - major
     - Attempt 8 moved the kick units to rail-to-rail nodes of their own, in phase with the
       switches. That restores the kick but puts those nodes' drivers back at the rails.
     - key_fast at ss_cold after one zero bit on the extracted core
     - 7.99 ns after one zero bit (attempt 2), 4.7 ns at tt and 6.0 ns at ff_hot (attempt 8)
   * - 47
     - Code 000 ranges from 450.3 to 530.0 MHz over the corners (1.177), and a coil moves
       every corner alike, so after re-centring ss_hot's top code reaches only about 430 MHz.
       Three bits of at most 1.8% allow at most 1.137.
     - blocker
     - None with this bank. The current law has to narrow the carrier spread.
     - channel, trim_step at every corner and supply end
     - 1.156 to 1.177 (attempts 2 and 4)
   * - 48
     - The reference's start-up circuit, its off-state current and a supply-ramp run are not
       given. At ff_hot the start-up device must stay under 1.36 uA.
     - minor
     - Not built.
     - a tx_bias start-up bench with 1 us and 1 ms ramps at every corner
     - none

Checked and found sound by that review: idle current at ff_hot of 0.64 uA with the reference
counted, provided the branch is off; the reference's lowest current at ff_hot (0.28 uA against
0.41 uA at ss_cold); vbn at 0.62 to 0.76 V over the corners, which keeps the footer's gate well
inside its rating; a ripple on on of about 20 to 30 mV; the first rise of 1.28 to 1.49 V with
the diode precharge; a turn-off excess on the difference of 0.25 to 0.30 V; and reach at ss_hot
near +3 dBm. Attempts 5 to 8 of doc/failures.rst were run after the review, and none of the
attempts was built into the macro.

Review of the turn-off
----------------------

The damping switches were then moved from across the tank to each tank node against vss, closed
ahead of the switches, with the header and footer at L = 0.18 um (commit ffc478f). One reviewer
who had no part in the change got only the specification, this document, doc/failures.rst and a
description of the change with its extracted figures, and ran stress, keying, idle, stream,
stream100, channel, driver_delay, damp_ron, switch_ron and stack_gm on the schematic at the
corners, stress on the extracted core at tt, and the planted keying fault at ss_cold. It did not
run the channel and trim rows over mismatch, the tap, the model or a supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 49
     - The first carrier cycle from the held tank pulls tank_p to -0.36 V with vtop at 1.80 V,
       so M1's drain to source reads 2.16 V at tt against 2.02 V settled, and 1.96 V at ff,
       1.62 V, 0 C against 1.84 V. Every burst repeats it. A limit on the settled tank
       difference alone leaves it.
     - margin
     - Open. The set-current circuit must hold the first cycle as well, for example by
       holding the idle tank near its on-level common mode instead of vss.
     - device_voltage, device_voltage_supply_ends
     - 2.16 V at tt (signoff run at commit ffc478f)
   * - 50
     - Junction forward bias now peaks at every rising edge and grew by 0.01 to 0.05 V (0.36 V
       at tt, 0.50 V at ff_hot, 0.65 V at ff, 1.98 V, 0 C). Open trim switch nodes follow
       tank_p to -0.57 V at ff, 0 C.
     - margin
     - Open, with finding 49.
     - junction_forward (stretch)
     - 0.28 to 0.50 V at the corners (signoff run at commit ffc478f)
   * - 51
     - The switches at L = 0.18 um carry 20% more gate load, and the on to on_b skew grew to
       105 ps at ss_cold against the 50 ps of finding 20. The shoot-through it allows is at
       most 0.95 pC per falling edge.
     - margin
     - Open. Scaling the on_b chain's last two stages by 1.2 did not move the skew
       (104 ps at ss_cold), because the on_b chain's delay to the header's threshold is the
       slow one. The driver needs a retune against the new loads.
     - driver_delay (make blocks)
     - 104 ps at ss_cold, 52 ps at tt
   * - 52
     - The header reads 8.14 ohm at ss_cold and 1 mA at L = 0.18 um, over the 8 ohm budget of
       finding 2 before wiring.
     - margin
     - None yet. The budget came from start-up at ss_cold, which now takes 2.94 ns against
       9 ns. Widening the header to 720 um would restore it at the cost of gate load.
     - switch_ron (make blocks), key_fast
     - 8.14 ohm at ss_cold
   * - 53
     - fault_circuit_keying is not caught any more (6.47 ns at ss_cold with its patch), and
       with fault_circuit_model the specification's model-moving circuit fault is open.
     - fails faults
     - Both stay planted and listed in signoff/pending. fault_circuit_damp guards the new
       turn-off. A slip in the damp fall path (the last pull-down at a tenth of its width)
       was tried on the schematic and gave 3.12 ns at ss_cold, so it does not serve either.
       Two gate typos in the driver are now planted as well. fault_circuit_start is caught by
       key_fast and fault_circuit_model_decay by the model's decay at ss_cold, which meets
       the model-moving circuit fault again.
     - faults
     - 6.48 ns (signoff run at commit ffc478f); 36.45 ns and 8.02 ns with the new slips
   * - 54
     - The vss return of the damping switches, a 2.0 by 44.5 um metal4 strip, is not in the
       wiring budget. It measures about 1.05 ohm and carries 55 to 101 mA for a few hundred
       picoseconds at a falling edge, about 0.1 V of drop.
     - minor
     - Open. Widen the strip or add metal5 over it at the next redraw.
     - layout/rbudget.py
     - 1.05 ohm (typical sheet)

Checked and found sound by that review: start-up of 1.02 to 2.94 ns at every corner and supply
end and 1.48 ns at ff, 0 C, and 2.92 to 2.95 ns over 20 mismatch samples at ss_cold; the first
rise above the settled difference only at 1.98 V and by at most 0.02 V; M1's source to gate at
most 1.89 V as the header closes; the decay over the nine stress phases at most 4.86 ns on the
schematic; shoot-through under 2 pJ a bit; the lift of the tank's common mode from vss of about
17 pC a pulse, about 0.4 mW at 50 Mb/s; no bit errors at 50 and 100 Mb/s at tt, ss_cold and
ff_hot; idle current of 0.40 uA at ff_hot with every trim node at 0 V; the damping switches at
7.6 to 12.6 ohm, at half swing 47 to 123 ps before the first switch conducts and 122 to 221 ps
before the last one opens; DRC and LVS of the redrawn core; and fault_circuit_damp caught with
key_clean at 6.42 ns at ss_hot and 6.54 ns at ss_cold on the schematic.

Window of the set stack current
-------------------------------

The settled tank difference is the figure that a set stack current moves, and each row bounds it
from one side. The bounds below come from the three attempts of doc/failures.rst (Set stack
current with the tank held at vss), which ran stress, keying and channel at every corner on the
schematic core with the turn-off of commit 5d2f332 and the kick units tied to vss, and from the
runs of the review that follows.

.. list-table::
   :header-rows: 1
   :widths: 18 40 12 30

   * - Condition
     - Bound, and why
     - Bound
     - Figures (V, MHz)
   * - ff_hot, 1.98 V
     - Rating, settled. M1's drain to source is vtop less tank_p's low. With 1.25 pF on the
       series device's drain vtop comes within 0.003 V of vdd, and tank_p's low must stay at or
       above vss. With 28 pF and a 900 um series device in saturation, vtop stays 0.30 V below
       vdd, and the tank difference itself is the bound.
     - at most about 1.95 V settled
     - attempt 3: 1.91, M1 2.18; 900 um and 28 pF: 1.78, M1 1.72
   * - every corner, 1.98 V
     - Rating, at the edges. tank_p's damping switch just after a fall (tank_p at -0.08 to
       -0.14 V), the closed trim switches at a fall (sw0p at -0.08 to -0.10 V) and, at ff, the
       header at each rising edge (the idle vtop pulled to -0.09 V as on_b falls). No stack
       current moves these.
     - none from the current
     - 2.05 to 2.11 at every settled difference down to 1.20; 2.14 in the kept circuit
   * - ff_hot, 1.98 V
     - Channel. Code 000 must stay within 1.142 of ss_cold's 444.9 MHz, the bank's 1.120 span
       there with the 1% window. With vtop held the carrier rises 21 to 33 MHz per volt less
       swing.
     - at least about 1.3 V settled
     - 494.1 at 1.78, 504.6 at 1.46, 510.2 at 1.20
   * - ss_cold, 1.98 V
     - Channel at the supply end. Code 000 falls to 429.2 to 433.3 MHz with a span of 1.107,
       because the limit barely binds there, so the corners spread by 1.140 to 1.170 against
       1.128 to 1.130.
     - the limit must bind here too
     - attempt 3: 502.2 / 429.2; 900 um and 28 pF: 494.1 / 433.3
   * - ff, 1.98 V, 0 C
     - Rating, settled. The reference of attempts 2 and 3 stacks a pfet and an nfet threshold
       against the series device's one, so its drive rises 3.4 mV/K toward cold, twice the
       1.7 mV/K that would hold the swing.
     - as ff_hot
     - 2.26, 2.45; 900 um and 28 pF: 2.39
   * - tt, 1.8 V
     - Rating at some falls, while vtop sits near vdd and the limit barely binds.
     - none from the current
     - 2.04 to 2.11; 900 um and 28 pF: 2.07
   * - ss_hot and ss_cold, 1.62 V
     - Start-up within 9 ns and reach. The limit must not bind hard here.
     - none
     - start-up 5.4 to 13.5 ns in attempts 2 and 3; 6.5 and 7.2 ns with 900 um and 28 pF

Once vtop is held below vdd, a set current can hold the settled difference at ff_hot between the
channel's 1.3 V and the rating's 1.95 V, and the five mismatch samples of attempt 3 spread the
settled difference with a sigma of 20 mV. The rows stay out of reach for three other reasons.
The edge events hold every 1.98 V condition at 2.05 to 2.11 V at any settled difference and are
present in the kept circuit as well, so they need changes to the damping level or timing, the
trim switch nodes and the idle vtop, none of which a stack current makes. The channel needs the
limit to bind at ss_cold with 1.98 V, where the self-biased stack still pulls the carrier down.
And the two-diode reference moves the limit 0.54 V between ff_hot and ff at 0 C, where a
reference whose drive follows one threshold might match, though none was built. The circuit of
commit 5d2f332 is kept, and the edge events are finding 57.

Review of the set-current window
--------------------------------

One reviewer who had no part in the attempts got only the specification, this document,
doc/failures.rst, a proposal to keep the circuit with the window arithmetic as first written,
and the attempt netlists. It ran stress, keying, channel and idle on the schematic core with
attempts 2 and 3, with attempt 3 and 10 or 28 pF on the series device's drain, and with that
device at 900, 600 and 400 um, plus probe decks at a fixed source-to-gate voltage. It did not
run the extracted core, attempt 1, attempt 3 at ss_hot, stream, the model, the crossings or
the faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, figure
   * - 55
     - The bound of about 1.6 V at ff_hot was taken from attempt 3, whose 1.25 pF rides 0.5 V of
       carrier ripple while the series device runs in triode. With 28 pF and a 900 um series
       device vtop stays at least 0.30 V below vdd, and M1 reads 1.72 V at 1.78 V settled.
     - major
     - The window above takes the tank difference as the settled bound.
     - stress at ff_hot, 900 um and 28 pF: M1 drain to source 1.72 V
   * - 56
     - The 60 MHz per volt came from attempts 2 and 3, and includes the ripple on vtop. With
       vtop held the carrier rises 21 to 33 MHz per volt, which moves the channel bound at
       ff_hot to about 1.3 V.
     - major
     - The window above uses the held-vtop figures.
     - channel and stress at ff_hot, 900, 600 and 400 um: 494.1, 504.6, 510.2 MHz
   * - 57
     - Edge events hold every 1.98 V condition at 2.05 to 2.11 V whatever the settled
       difference. They are tank_p's damping switch after a fall, the closed trim switches at a
       fall and the header at ff as on_b falls. The kept circuit shows them too (2.14 V,
       damp_p, and 2.08 V, header, at ff_hot on the schematic).
     - major
     - Open. A later circuit needs its own change for each event, because no stack current
       moves them.
     - stress at ff_hot with 400 and 600 um: 2.071 V at 1.20 and 1.46 V settled
   * - 58
     - The channel arithmetic left out ss_cold at 1.98 V (channel_supply_ends), where code 000
       sits at 429.2 MHz in attempt 3 with a span of 1.107. Attempt 3 spreads by 1.170 against
       1.130, and no re-centring meets both ends, so the record that it would still fit was
       wrong.
     - major
     - Corrected in doc/failures.rst, and the window above carries the supply end.
     - channel at ss_cold: 429.15 MHz at 1.98 V
   * - 59
     - The spread of 0.54 V between ff_hot and ff at 0 C comes from the reference of attempt 3,
       whose gate falls from 1.146 to 0.855 V, so the series device's drive rises 3.4 mV/K
       toward cold. With that drive set by a probe source, ff at 0 C matches ff_hot with a
       drive that rises about 1.7 mV/K, one threshold's worth.
     - minor
     - The claim is limited to the two-diode reference. No real reference with that slope
       was built.
     - probe decks at ff at 0 C: 1.58 to 2.27 V settled at 0.95 to 1.05 V of drive
   * - 60
     - The mismatch sigma of 31 mV was that of the device peak, which includes which falling
       edge wins. The settled difference spreads with a sigma of 20 mV (1.879 to 1.932 V).
     - minor
     - The window quotes the settled sigma.
     - stress at ff_hot over five samples
   * - 61
     - The lift of vtop at a fall happens at some carrier phases and only while vtop sits near
       vdd. With vtop held at ff_hot no fall lifts it, but tt, where the limit barely binds,
       still reads 2.07 V.
     - minor
     - Reworded in doc/failures.rst and above.
     - stress at tt and ff_hot, 900 um and 28 pF
   * - 62
     - The window gave 7.3 ns of start-up at ss_cold for attempt 2, which its record lacked.
     - minor
     - Added to doc/failures.rst.
     - keying at ss_cold: 7.32 ns

Checked and found sound by that review: the figures of attempts 2 and 3 at tt, ss_cold, ff_hot
and ff at 0 C, the five mismatch samples, the ratio of 1.142, start-up of 3.25 ns at ss_cold
with the kick units tied to vss and a carrier moved by -0.37% by that change, idle current of
1.23 uA at ff_hot with the reference of attempt 3, the series device within its rating, and
the MIM corner's own spread of 1.119, so a tank whose carrier depends less on the swing would
not widen the channel window by itself.

Window of the set stack current through tx_bias
-----------------------------------------------

A series pfet between vdd and the core's supply pin, with its gate set as a mirror output by a
threshold reference, keeps the core as drawn and limits the stack current at every corner. The
bounds below come from the probes and runs of doc/failures.rst (Set stack current through a
threshold reference) on the extracted core. Each names the current of the series device in its
knee, the figure that the bias sets.

.. list-table::
   :header-rows: 1
   :widths: 18 44 12 26

   * - Condition
     - Bound, and why
     - Bound
     - Figures
   * - ss_cold, 1.62 V
     - Every code must start and the largest step stay at or below 1.8%. The series device takes
       headroom near its knee, so the current must sit well above the stack's own, and the
       bypass must hold vcore while the tank grows.
     - at least 4.5 mA at 900 um, 20 pF or more
     - 5 of 8 codes at 3.5 mA, step 1.76 to 1.88%
   * - ss_cold, 1.98 V
     - Code 111 must reach 445.5 MHz after re-centring, so the limit must bind here.
     - at most about 5 mA
     - 442.1 MHz at about 5 mA and 41.9 nH
   * - ff, 1.98 V, 0 C
     - Code 000 must stay at or below 454.5 MHz after re-centring, so the fast corner needs a
       wider swing than the slow one.
     - at least about 6 mA
     - ratio 1.022 to 1.024 at 4 to 5 mA against 1.020
   * - tt, 1.8 V
     - Rating. The settled difference of 1.34 to 1.46 V at 4 to 5 mA left 1.92 V at a rising
       edge with the probe, and 1.74 V settled left 2.07 V at the trim bias devices.
     - at most about 5 mA
     - 1.92 V at 4 to 5 mA, 2.07 V at the bias of attempt 3
   * - ss_hot, 1.62 V
     - Reach at -6 dBm.
     - none that binds
     - 2.82 dBm in attempt 3

The slow corners need about 4.5 to 5 mA and the fast corner about 6 mA, a ratio of about 1.3, so
the reference must give more current at ff than at ss and little more at 1.98 V than at 1.62 V.
Three sigma of mismatch must fit inside that window as well. The window at the slow corners is
about 10% wide, narrower than the 12.6% of three sigma over the ten samples of attempt 2 and far
narrower than the 3.39 to 10.44 mA of attempt 3, so no reference built so far fits it. The
device-voltage rows at 1.98 V stay out of reach of any current in this window, because the trim
bias devices, M1 and the header see a tank node or vtop below vss at the rising edges while
their other terminal sits at vdd (finding 64).

Review of tx_bias and the series limit
--------------------------------------

One reviewer who had no part in the work got only the specification, this document,
doc/failures.rst and a proposal of attempt 3 with the window as first written. It ran keying,
stress, channel, idle and bias on the schematic core, with probe decks, within about 50
minutes. It did not run the extracted core, stream, the model, the tap, the faults, the logic
or the flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, figure
   * - 63
     - At ff_hot and at ff with 1.98 V and 0 C the series device runs in triode during a burst,
       with 0.09 to 0.29 V across it, so it does not set the current. The tank settles at 2.16
       and 2.28 V, and M1 reads 2.17 and 2.28 V gate to drain.
     - major
     - Open. The series device must saturate with vcore well below vdd at the fast corner, as
       finding 55 showed for a narrower device.
     - stress at ff_hot: 2.163 V settled, 2.276 V at 0 C
   * - 64
     - device_voltage misses at tt, where the proposal expected 1.92 V. At each rising edge
       tank_p falls to -0.26 V within 3 ns, and a trim bias device whose gate is at a trim pin
       at vdd reads 2.065 V gate to drain. Every code but 000 has such a gate at vdd.
     - major
     - Open. The first undershoot of tank_p or the trim bias devices' gate level must change,
       which no stack current does.
     - stress at tt: 2.065 V, 2.069 V on the extracted core
   * - 65
     - bias_current_mismatch misses. Ten samples give 3.39 to 5.71 mA at ss_hot and 6.64 to
       10.44 mA at ff_hot, and the same samples are high or low at every corner, so one small
       device's draw sets the spread.
     - major
     - Open. The 0.42/0.5 um mirror diode must grow in area, as in attempt 2.
     - bias over ten samples: 3.12 to 10.44 mA
   * - 66
     - ff_hot trims to code 000 at 450.2 MHz, so less current has no code left. With vg 19 mV
       higher code 000 reads 453.2 MHz, and with 46 mV, three sigma low, 459.7 MHz, 2.16% off.
     - major
     - Open. A larger coil would bring ff_hot down but widens the step at ss_cold (finding 67),
       so the window must be set with the mismatch included.
     - channel sweep with a probe offset on vg: 453.15 and 459.73 MHz
   * - 67
     - The largest trim step at ss_cold is 1.807% on the schematic core, from code 110 to 111,
       and grows as the current falls: 1.83% at 23% less and 1.90% at three sigma low.
     - major
     - Open. The extracted core reads 1.756%, and 1.769% over its mismatch samples, but the low
       end of the current window must keep it.
     - channel at ss_cold: 1.8072% on the schematic
   * - 68
     - The bias bench does not show a burst's current. At each rising edge vg is pulled down 25
       to 36 mV through the series device's gate-drain capacitance and recovers with a time
       constant of about 3.3 us, so the series device carries 26 to 34% more than at the
       mirror's own vg, 6.52 against 4.88 mA at ff_hot.
     - minor
     - Open. A faster diode branch, or more hold capacitance weighed against start-up.
     - probes of ten single bits at 100 Mb/s and of a vg step
   * - 69
     - At 1.98 V on and on_b pass the rails for the whole burst, not only at edges, because the
       kick units couple the carrier onto them: on spans 1.886 to 2.064 V and on_b -0.086 to
       0.056 V, and the driver's output stages read 2.08 to 2.09 V.
     - minor
     - Added to the window above. Tying the kick units to vss, as the earlier attempts did,
       would remove it and needs a redraw of the core.
     - stress at 1.98 V, every corner

Checked and found sound by that review: start-up at ss_cold after a long zero and after one
zero bit (2.95 to 2.96 ns, and 2.89 to 2.99 ns at the current's low end with every code
running), the bias's start-up from 1 us, 100 us and 1 ms ramps (7.7 to 12.7 us after a 1 us
ramp), that benches starting from the operating point find the running reference (vg 0.605 V
at ss_cold and 1.178 V at ff_hot against 0.601 and 1.170 V on the bias bench), idle current of
0.74 uA at ff_hot with 0.34 uA in tx_bias, and the set current in the first 3 ns of a burst
after a long zero and after one zero bit (3.457 and 3.451 mA at ss_cold). It also put the
carrier shift at code 100 from the kept circuit at -1.8% at tt, -4.2% at ss_hot, -4.6% at
ss_cold and +1.4% at ff_hot, with the untrimmed spread growing from 2.0 to 6.0%.

Open
----

The tank swings beyond the rating of the 1.8 V devices at tt, ff_hot, 1.98 V and ff at 0 C
(findings 13, 35 to 49, doc/failures.rst). The device_voltage rows gate in signoff/ook_tx.toml
and stay listed in signoff/pending with their figures. Three attempts at a set stack current
with the tank held at vss showed that edge events at 1.98 V, the channel at the 1.98 V end of
ss_cold and the reference's temperature keep them out of reach (Window of the set stack
current). A fourth set of attempts, through a threshold reference in a new block, tx_bias,
held every row that its run reached on the extracted core but missed its own current window
under mismatch, left the fast corner's series device in triode and kept the rising-edge stress
of the trim bias devices
(Window of the set stack current through tx_bias, findings 63 to 69). Findings 50 to 54, 57,
59 and 63 to 69 are open.

Block benches
-------------

``make blocks`` at commit ffc478f, on the schematics of the blocks.

stack_gm, switch_ron, damp_ron and driver_idle simulate their blocks' schematics. driver_delay
loads the driver with the switches, the pair, both damping switches, the kick units and the tank
MIM as schematics, and core_tank runs the extracted tx_core from tx_driver with the coils and
the match.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_cold
   * - stack_gm
     - stack current at the self-biased point (mA)
     - 3.40
     - 0.45
   * - stack_gm
     - gm_n + gm_p (mS)
     - 47.6
     - 13.9
   * - switch_ron
     - header, footer on-resistance at 1 mA (ohm)
     - 6.43, 1.46
     - 8.14, 1.58
   * - damp_ron
     - each damping switch at 10 mV (ohm)
     - 7.61
     - 8.47
   * - damp_ron
     - each damping switch at 0.2 V (ohm)
     - 8.84
     - 10.2
   * - driver_delay
     - worst data to switch gate delay (ns)
     - 0.328
     - 0.483
   * - driver_delay
     - skew of on to on_b (ps)
     - 48.6
     - 105
   * - driver_delay
     - damp falls ahead of the first switch conducting (ps)
     - 73.9
     - 123
   * - driver_delay
     - damp rises ahead of the last switch opening (ps)
     - 149
     - 221
   * - driver_idle
     - driver, switch leakage (uA)
     - 0.00007, 0.00007
     - 0.00002, 0.000005
   * - core_tank
     - switch edge to 90% at tank_p (ns)
     - 1.17
     - 1.36
   * - core_tank
     - tank, rf_out 30 dB down after the switches open (ns)
     - 1.18, 3.91
     - 2.10, 3.89
   * - core_tank
     - carrier span over the codes (%)
     - 9.85
     - 11.4
