# powder-beacon: 450 MHz OOK transmitter macro on SKY130

powder-beacon is an on-off-keyed transmitter macro for the image telemetry of a capsule
endoscope. A current-reuse LC oscillator has no bias of its own and is connected to the supply
only while the data bit is a one, so a zero costs leakage alone. The switch gate edges also kick
the tank through two small MIM capacitors, so the carrier reaches 90% of its amplitude within
9 ns of a rising data edge, and two data-gated damping switches pull the tank to vss when the
data falls, which removes the decay tail and holds the tank there while idle. An L-section with a DC block matches one tank node into a 50 ohm
antenna. The technique is carried over from a published 0.18 um design (A Novel, High-Speed
Image Transmitter for Wireless Capsule Endoscopy, Sections 3 and 4) and resized for SKY130.

```
              +-----------+ on_b   +-------------+  vtop   +---------------------+  tank_p   +-----------+
              |           |------->| header      |-------->| tx_osc              |---------->| tx_match  |--> rf_out --> 50 ohm
 data ------->| tx_driver | on     | footer      |  vbot   |  M1 PMOS, M2 NMOS   |  tank_n   | in, bal   |
              |           |------->| (tx_switch) |-------->| tank coil, tx_trim, |---------->|           |
              |           | damp                           | tx_damp tank to vss,|           +-----------+
              |           |------------------------------->| tx_kick from        |
              +-----------+                                | on and on_b         |
                                                           +---------------------+
                                   trim2..trim0 ---------> tx_trim
```

## Results

Every figure below comes from `signoff run` on signoff/ook_tx.toml and signoff/tx_core.toml at
commit ffc478f. signoff/tx_core.toml ends SIGNOFF PASS, and signoff/ook_tx.toml ends SIGNOFF OPEN,
because the device-voltage rows miss at tt, ff_hot and 1.98 V and two planted start-up faults
are no longer caught, all listed in signoff/pending. The core (switches, pair, damping switches, kick
units and trim bank) is drawn and extracted with capacitance only. The driver, the match, the
tap and the coils are schematics, which is why signoff labels the macro's rows "on the
schematic". "Extracted core" below means the extracted core inside the schematic driver, match
and tap. Model figures come from the real-number model, fitted at the same corner from block
benches that hold the extracted core.

| Row | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| stream_tt, PRBS7 at 50 Mb/s | 0 errors | tt | 0 | extracted core |
| stream | 0 errors | every corner | 0 at each | extracted core |
| key_fast, start-up to 90% | at most 9 ns | tt / worst ss_cold | 1.83 / 2.94 ns | extracted core |
| core_key_fast (signoff/tx_core.toml) | at most 9 ns | worst ss_cold | 2.94 ns | extracted core |
| key_clean, decay to -30 dB | at most 6 ns | tt / worst ss_hot | 4.24 / 4.81 ns | extracted core |
| key_fast_mismatch, 20 samples | at most 9 ns | tt | 1.83 ns | extracted core |
| key_clean_mismatch, 20 samples | at most 6 ns | tt | 4.24 ns | extracted core |
| key_fast and key_clean over 20 samples | at most 9 / 6 ns | ss_cold | 2.94 / 4.65 ns | extracted core |
| reach, output power | at least -6 dBm | ss_hot | +3.45 dBm | extracted core |
| channel, best-code error | at most 1% | worst, at tt | 0.50% | extracted core |
| trim_step | at most 1.8% | tt / worst ss_cold | 1.44 / 1.66% | extracted core |
| channel_mismatch, 10 samples | at most 1% | tt / ss_cold | 0.53 / 0.23% | extracted core |
| trim_step_mismatch, 10 samples | at most 1.8% | tt / ss_cold | 1.44 / 1.66% | extracted core |
| untrimmed carrier, code 100 | reported | tt (range over corners) | 460.0 MHz (451.5 to 460.0) | extracted core |
| startup_all_codes | 8 codes | every corner | 8 | extracted core |
| supply ends, 1.62 and 1.98 V | as key_fast, key_clean, channel, trim_step | tt, ss_cold, ff_hot | 2.94 ns, 4.64 ns, 0.46%, 1.66% | extracted core |
| ff at 1.98 V and 0 C | as key_fast, key_clean, channel | ff_hot at 0 C | 1.49 ns, 3.86 ns, 0.32% | extracted core |
| average_power, PRBS7 at 50 Mb/s | at most 6 mW | tt | 5.29 mW | extracted core |
| idle_current | at most 2 uA | ff_hot | 0.40 uA | extracted core |
| model_agreement, start-up | within 1.5 ns | tt (every corner printed) | 0.30 ns (at most 0.68 ns) | model and extracted core |
| model_prbs15, PRBS15 at 50 Mb/s | 0 errors | every corner | 0 at each | model |
| occupied_bandwidth, 99%, carrier alone (stretch) | reported | tt (range over corners) | 230 MHz (207 to 239) | model |
| model_key_fast (and model_key_fast_ss_cold), model_key_clean (and model_key_clean_ss_cold) | at most 9 / 6 ns | worst ss_cold / ss_hot | 2.72 / 2.48 ns | model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | once | 0, 0 | RTL in Icarus |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, at least 0, at least 0 | slow and fast Liberty | 0, 0.586 ns, 0.151 ns | stock flow, sky130hd |
| tap_quiet, tap_frequency, tap_duty, tap_start, tap_device_voltage (squarer gate, drain and source) | own rows | every corner | 0 edges, 0.0002%, 49.0 to 53.4%, at most 9.56 ns, at most 1.94 V | extracted core |
| match_input | 100 to 130 ohm | every corner | 115.4 to 124.9 ohm | schematic |
| stream_100 (stretch) | 0 errors | every corner | 0 at each | extracted core |
| reach_typical (stretch) | at least 0 dBm | tt | +5.28 dBm | extracted core |
| device_voltage, gate-source, gate-drain, gate-body, drain-source | at most 1.98 V | tt / ss_hot / ss_cold / ff_hot | 2.16 / 1.83 / 1.85 / 2.68 V, missed at tt and ff_hot, listed | extracted core |
| device_voltage_supply_ends, device_voltage_ff_cold | at most 1.98 V | 1.62 and 1.98 V; ff at 0 C | 1.82 to 1.86 V at 1.62 V, 2.48 to 2.68 V at 1.98 V; 2.97 V, missed, listed | extracted core |
| stress_phases, falling-edge phase gap | at most 60 deg | every corner | at most 45.4 deg | extracted core |
| junction_forward, tank_swing, efficiency_on (stretch) | printed | every corner | 0.28 to 0.50 V, 1.49 to 2.67 V, 26 to 42% | extracted core |
| DRC, LVS, PEX of tx_core | clean, match | | clean, match | layout |
| planted faults | caught | | fault_circuit_damp, fault_logic and the layout fault caught, and fault_circuit_start and fault_circuit_model_decay caught with 36.45 and 8.02 ns at ss_cold (fault check of the CI run at commit 1417bc0); fault_circuit_keying and fault_circuit_model not caught, listed; fault_circuit_swing not built, listed | |

The channel at the crossings that signoff does not run is recorded in the datasheet, from
`make crossings`, and its misses are listed. The rows still open are listed in
`signoff/pending`, which CI prints. The turn-off no longer charges the tank, so the rating now
holds at every corner at 1.62 V. Fourteen attempts at a stack current set by a reference are in
doc/failures.rst, and doc/design_review.rst (Window of the set stack current, and Window of the
set stack current through tx_bias) shows that edge events at 1.98 V, the current window under
mismatch and the rising-edge stress of the trim bias devices keep the rating out of reach of a
set current so far, so the self-biased stack is kept and the device-voltage rows stay listed.
The datasheet is doc/datasheet.rst, the design review doc/design_review.rst and the design
failure notes doc/failures.rst.

## Tools

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout for the drawn
core, Icarus Verilog for the model and the logic, Yosys, OpenROAD and OpenROAD-flow-scripts
(`$FLOW_HOME`) for the logic's flow, Python 3 with numpy and pytest, GNU make, and `signoff`, the
sign-off command installed on the machine. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | the main job: the PRBS7 stream at 50 Mb/s at tt, printing errors and average power |
| `make test` | what CI runs: the measurement tests, then the core's GDS and `signoff run` whole on signoff/tx_core.toml and signoff/ook_tx.toml, side by side, the core's report printed last |
| `make gds` | draws the core with Magic from layout/tx_core.tcl into build/gds/tx_core.gds |
| `make layout-plot` | redraws doc/tx_core_layout.png from that GDS |
| `make blocks` | the block benches of the design review at tt and ss_cold |
| `make keying CORNER=ss_cold` | one macro bench at one corner (also stress, channel, idle, stream100, match, model) |
| `make logic` | the trim search's testbench and reset test in Icarus |
| `make flow` | the trim search through the stock OpenROAD flow, with its slack at the slow and fast corners |
| `make crossings` | keying, stress and channel at the crossings of the supply, temperature and passive ranges, and idle at the hot ones, from benches/crossings.toml; outside CI |
| `make stimulus` | regenerates the PRBS7 sources in tests/cases |
| `make plots` | redraws the datasheet plots from the last `make signoff` |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: tx_driver, tx_switch, tx_osc, tx_damp, tx_trim, tx_kick, tx_match, tx_tap, coil, tx_core, ook_tx |
| model/ | the real-number SystemVerilog model of the macro, its stimulus harness, and the model bench with its fits in Python |
| rtl/ | the power-up trim search |
| tb/ | its self-checking testbench around the model, its reset test and their runner |
| flow/ | the stock OpenROAD flow script, its configuration and constraints |
| layout/ | the Magic script that draws the core, its plot, and its wiring resistance budget (layout/rbudget.py) |
| benches/ | ngspice decks of the macro and of the blocks, the shared trim sweep, and the crossings configuration |
| meas/ | envelope, carrier frequency, slicer, spectrum, PRBS generator, device voltage and stress, and tap measurement, in Python with numpy |
| signoff/ | the configurations (macro, drawn core), the locked limits copied from the specification, and the pending list |
| tests/ | measurement and model tests; tests/cases holds the generated PRBS7 sources, tests/faults the planted faults |
| doc/ | datasheet, design review, failure notes and plots |
