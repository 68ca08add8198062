powder-beacon OOK transmitter
=============================

The macro keys a 450 MHz carrier on and off with its data input. While data is one, a PMOS
header and an NMOS footer connect a current-reuse LC oscillator to the supply. The oscillator
is a PMOS (M1) and an NMOS (M2) stacked through the tank coil, so one current serves both
devices, and it has no bias or tail current. The same gate edges that close the switches also
drive two small MIM kick capacitors into the tank, so the tank starts at a quarter to a third of its
amplitude and the pair grows it to full swing within a few nanoseconds. While data is zero,
both switches are open, two NMOS switches pull tank_p and tank_n to vss, which removes the
stored energy and holds the tank there, and the macro draws only leakage. An L-section (DC block, shunt MIM, series coil) matches tank_p into the 50 ohm
antenna, and a balance MIM on tank_n carries the net capacitance that the match leaves at
tank_p. A 3-bit MIM bank across the tank sets the carrier. At power-up a cycle-count search
(rtl/trim_search.sv) forces the carrier on, counts it through a squarer on tank_n (tx_tap) and
sets the trim pins to the code nearest 450 MHz.

The core (switches, pair, damping switches, kick capacitors and trim bank) is drawn and
extracted with capacitance only. The driver, the match, the tap and the two coils are
schematics. Unless a figure says otherwise, it comes from ``signoff run`` on
signoff/ook_tx.toml and signoff/tx_core.toml at commit ffc478f with the extracted core, and is
a transistor figure. signoff labels the macro's rows "on the schematic" because the driver and
the match have no layout. Figures of the real-number model are marked as such.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - data
     - input
     - CMOS, 0 or vdd
     - 1 keys the carrier on
   * - trim2, trim1, trim0
     - input
     - static CMOS
     - carrier trim code; a higher code gives a higher carrier
   * - tap_en
     - input
     - CMOS
     - 1 turns the carrier tap on (driven by the trim search)
   * - rf_out
     - output
     - AC, 50 ohm
     - to the antenna
   * - tap
     - output
     - CMOS
     - squared carrier while tap_en is 1, low otherwise; into the trim search's carrier input
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     -
     -

Trim
----

Each code adds or removes MIM units across the tank, so the carrier rises by 1.2% to 1.65% a
step. The code must be chosen for each part and condition. On chip, the trim search sets it at
power-up (see Trim search). That code keeps the carrier within 1% of 450 MHz only near the
supply and temperature at which the search ran, because the carrier moves with both (see the
supply pushing under Device voltage). A part whose supply or temperature moves must search
again, and a fall of bypass starts a new search. Every macro testbench runs with the search in
reset or bypass (tap_en low, trim pins from static sources) and chooses the code itself: it
sweeps the eight codes first, in the same run and mismatch sample (benches/trim_sweep.ctl),
takes the code whose carrier is nearest to 450 MHz and then runs its own stimulus at that code.
The code is printed with the figures.

Performance
-----------

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, MIM high), ss_cold (1.62 V, 0 C, MIM
high) and ff_hot (1.98 V, 85 C, MIM low). Keying drives two 60 ns ones around a single zero bit
and then two 40 ns ones, so the decay is read at four falling-edge phases. The table gives the
worst of the four edges. Start-up and decay are read on the envelope at rf_out, twice the
magnitude of its component at the carrier frequency averaged over one carrier period centred on
each sample (meas/envelope.py). The carrier frequency is taken from the zero crossings of the
first burst and lies near 450 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - trim code used (carrier, MHz)
     - 010 (447.8)
     - 100 (451.5)
     - 011 (449.0)
     - 100 (451.7)
     -
   * - start-up to 90% (ns)
     - 1.83
     - 2.87
     - 2.94
     - 1.02
     - at most 9
   * - decay to -30 dB (ns)
     - 4.24
     - 4.81
     - 4.64
     - 3.97
     - at most 6
   * - output power (dBm)
     - +5.28
     - +3.45
     - +3.46
     - +6.30
     - at least -6 at ss_hot
   * - tank_p, tank_n amplitude (V)
     - 0.91, 1.02
     - 0.75, 0.81
     - 0.75, 0.76
     - 1.01, 1.29
     -
   * - PRBS7 errors at 50 and 100 Mb/s
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
   * - average power, PRBS7 at 50 Mb/s (mW)
     - 5.29
     - 3.36
     - 3.04
     - 8.33
     - at most 6 at tt
   * - idle current (uA)
     - 0.0017
     - 0.0048
     - 0.0002
     - 0.40
     - at most 2 at ff_hot
   * - carrier at code 100 (MHz)
     - 460.0
     - 451.5
     - 456.3
     - 451.7
     -
   * - best-code error (%)
     - 0.50
     - 0.32
     - 0.22
     - 0.37
     - at most 1
   * - largest trim step (%)
     - 1.44
     - 1.61
     - 1.66
     - 1.24
     - at most 1.8
   * - settled tank difference, peak (V)
     - 2.02
     - 1.55
     - 1.49
     - 2.67
     -
   * - largest device voltage (V)
     - 2.16
     - 1.83
     - 1.85
     - 2.68
     - at most 1.98 (missed at tt and ff_hot, listed)
   * - current and efficiency while on (mA, %)
     - 5.16, 36.3
     - 3.77, 36.2
     - 3.28, 41.8
     - 8.20, 26.3
     -
   * - tap start-up (ns)
     - 4.79
     - 7.36
     - 9.56
     - 2.44
     - at most 1000 (own row)
   * - tap duty cycle (%)
     - 50.8
     - 50.0
     - 49.0
     - 53.4
     - 35 to 65 (own row)
   * - peak gate, drain and source voltage of the squarer devices (V)
     - 1.77
     - 1.58
     - 1.58
     - 1.94
     - at most 1.98 (own row)

Over 20 mismatch samples the start-up time lies between 1.82 and 1.83 ns at tt and between 2.92
and 2.94 ns at ss_cold, and the decay between 4.23 and 4.24 ns at tt and between 4.63 and
4.65 ns at ss_cold. Over 10 samples the best-code error is at most 0.53% at tt and 0.23% at
ss_cold, and the largest step at most 1.44% at tt and 1.66% at ss_cold. The match presents
115 to 125 ohm at tank_p. The drawn core alone (signoff/tx_core.toml, row core_key_fast) starts
in 1.02 to 2.94 ns over tt, ss_cold and ff_hot. The tap draws 33 to 62 uA while it is on. Its
load lowers the carrier by about 0.05% (code 100 at tt, 457.2 MHz at commit 826c335 without
the tap and 457.0 MHz with it).

.. image:: keying.png

.. image:: stream.png

.. image:: channel.png

The plots are drawn by doc/plots.py from the run folders of the same signoff run.

Device voltage
--------------

The 1.8 V devices are rated for 1.98 V between any two terminals. The stress bench
(benches/stress.sp, meas/stress.py) reads gate to source, gate to drain, gate to body and drain
to source of every core device (M1, M2, header, footer, both damping switches, and each trim bit's
switches, bias devices and inverter) and of the driver's output stages (the last stage of the
on, on_b and damp chains). Its record holds a 60 ns one after a long zero and eight ones after
one zero bit each, each an eighth of a carrier period longer than the last, so the nine falling
edges leave at most 48 degrees of carrier phase between them (own row stress_phases, at most
60). Drain and source to body are junctions and are read for forward bias instead. The same
record gives the current and the efficiency while a long one is settled (power into 50 ohm
over supply power).

The rating holds at every corner at 1.62 V, with 1.82 to 1.86 V, and is missed at tt
(1.80 V), at every corner at 1.98 V and at ff, 1.98 V, 0 C. The damping switches close before
the header and footer open, so the worst falling edge no longer rises above the settled tank
difference (doc/failures.rst, Turn-off charged the tank), and the largest figure is now set by
the settled swing itself, which follows the self-biased stack's current from 3.3 mA at ss_cold
to 8.8 mA at ff and 0 C. device_voltage, device_voltage_supply_ends and device_voltage_ff_cold
stay listed in signoff/pending until that current is limited. The causes and the earlier
attempts are in doc/failures.rst (Device voltage beyond the rating).

A stack current set from a replica was tried before the turn-off changed, in eight attempts on
the schematic core with an ideal replica current (doc/failures.rst, Set stack current from a
replica). A limit at one switch leaves the tank's mean level near the other rail, so tank_n
still passed 1.98 V after a fall at ff_hot. A limit at both switches centred the mean level and
came within 0.04 V of the rating at ff_hot, but ss_cold did not start and the carrier rose by
up to 21% at ff_hot against none at ss_cold. None of the attempts held start-up, the channel
and the rating together, so none was built into the macro.

Three more attempts followed the turn-off, with the kick units tied to vss (doc/failures.rst,
Set stack current with the tank held at vss). A series pfet between vdd and the header, its gate
held by kit devices at vdd less a pfet and an nfet threshold, limited ff_hot to a settled
difference of 1.61 V and left ss_cold nearly free, and came nearest with 2.04 V at tt and 2.09 V
at ff_hot on the schematic core. Its review showed that with the series pfet saturated and its
drain bypassed, the settled swing at ff_hot fits between the channel and the rating, but three
things still hold the rows. Edge events keep every 1.98 V condition at 2.05 to 2.11 V at any
settled swing: tank_p's damping switch after a fall, the closed trim switches at a fall and the
header as on_b falls at ff. The channel needs the limit to bind at ss_cold with 1.98 V as well,
and the reference's drive rose toward cold twice as fast as the swing allows. The window is
worked in doc/design_review.rst (Window of the set stack current), and the self-biased stack is
kept.

A fourth set moved the core's supply pin onto a net fed by a series pfet, with a bypass on that
net and the series device's gate set as a mirror output by a threshold reference in a new block,
tx_bias (doc/failures.rst, Set stack current through a threshold reference). With an 1800 um
series device, 30 pF of bypass and a 41.0 nH coil, the extracted core held every other row of
the specification that its run reached, and the largest device voltages fell to 2.07 V at tt,
2.32 V at ff_hot and 2.41 V at ff at 0 C. It was not kept, because its small mirror diode spread
the set current from 3.39 to 10.44 mA over ten samples, which moves ff_hot's carrier out of the
trim range at three sigma, the series device ran in triode at the fast corner, and the trim bias
devices still read 2.07 V at tt as tank_p falls below vss at each rising edge
(doc/design_review.rst, findings 63 to 69).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled, first rise, after one zero, worst fall (V)
     - Largest device voltage (V)
     - Device and pair
     - Junction forward bias (V)
     - Current, efficiency while on (mA, %)
   * - tt, 1.80 V
     - 2.02, 2.02, 2.02, 2.02
     - 2.16
     - M1, drain to source
     - 0.36 (tank_p damping switch drain)
     - 5.16, 36.3
   * - tt, 1.62 V
     - 1.61, 1.61, 1.61, 1.61
     - 1.82
     - M1, drain to source
     - 0.31 (M2 source)
     - 3.96, 37.9
   * - tt, 1.98 V
     - 2.51, 2.53, 2.53, 2.51
     - 2.54
     - M1, gate to drain
     - 0.53 (tank_p damping switch drain)
     - 6.76, 33.0
   * - ss_hot, 1.62 V
     - 1.55, 1.55, 1.55, 1.58
     - 1.83
     - M1, drain to source
     - 0.28 (M2 source)
     - 3.77, 36.2
   * - ss_cold, 1.62 V
     - 1.49, 1.49, 1.49, 1.51
     - 1.85
     - M1, drain to source
     - 0.30 (M2 source)
     - 3.28, 41.8
   * - ss_cold, 1.98 V
     - 2.34, 2.34, 2.34, 2.32
     - 2.48
     - M1, drain to source
     - 0.50 (tank_p damping switch drain)
     - 6.26, 34.3
   * - ff_hot, 1.98 V
     - 2.67, 2.68, 2.68, 2.64
     - 2.68
     - M1, gate to drain
     - 0.50 (tank_p damping switch drain)
     - 8.20, 26.3
   * - ff_hot, 1.62 V
     - 1.75, 1.75, 1.75, 1.76
     - 1.86
     - M1, drain to source
     - 0.31 (M2 source)
     - 4.42, 33.8
   * - ff, 1.98 V, 0 C
     - 2.97, 2.97, 2.97, 2.89
     - 2.97
     - M1, gate to drain
     - 0.65 (tank_p damping switch drain)
     - 8.79, 28.8

M1's gate to drain is the tank difference itself. M1's drain to source is vtop against the low
swing of tank_p, which passes below vss by the forward bias of M2's source and the damping
switch's drain. At 1.98 V the first rise from the held tank exceeds the settled difference by at
most 0.02 V. The driver's output stages reach 1.92 V at tt and 2.11 V at ff_hot, because the
kick units couple the tank onto on and on_b, which ring about 0.1 V beyond the rails.

.. image:: stress.png

The plot shows the asymmetry: the half cycle in which the pair conducts clips near the supply,
and the free half swings beyond it.

The trim search no longer changes the code under a running carrier (see Trim search), so a
newly opened switch node is not pumped below ground with its bias device's gate at vdd. The
trim bank's devices are read in the stress record at a fixed code.

The carrier at code 100 falls with the supply by 92.2 MHz/V at tt (475.5 MHz at 1.62 V,
442.3 MHz at 1.98 V) and by 65.3 MHz/V at ss_cold (456.3 and 432.8 MHz), from the channel bench
(make crossings at commit ffc478f for both ends at tt and 1.98 V at ss_cold, the signoff run for
ss_cold itself). The pair drives the tank into clamping, so the carrier follows the drive, which
rises with the supply (doc/failures.rst, Carrier spread set by the pair's drive).

Crossings
---------

Outside CI, ``make crossings`` runs keying, stress and channel at the crossings that the supply,
temperature and passive ranges allow, and idle at the hot ones (benches/crossings.toml). The
figures below come from that target at commit ffc478f with the extracted core. The supply
crossings that a row can reach are also rows in signoff/ook_tx.toml (key_fast_supply_ends,
key_clean_supply_ends, channel_supply_ends, trim_step_supply_ends, device_voltage_supply_ends
and the ff_cold rows), so CI holds them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code (MHz)
     - Start-up (ns)
     - Decay (ns)
     - Best-code error (%)
     - Largest step (%)
     - Largest device voltage (V)
   * - ss, 1.62 V, 0 C, MIM low
     - 000 (484.3)
     - 2.78
     - 4.12
     - 7.61 (missed)
     - 1.54
     - 1.85
   * - ss, 1.62 V, 85 C, MIM low
     - 000 (478.4)
     - 2.76
     - 4.12
     - 6.30 (missed)
     - 1.50
     - 1.83
   * - ff, 1.98 V, 85 C, MIM high
     - 111 (427.9)
     - 1.11
     - 4.58
     - 4.92 (missed)
     - 1.35
     - 2.60 (missed)
   * - ff, 1.98 V, 0 C, MIM high
     - 111 (418.8)
     - 1.62
     - 4.49
     - 6.93 (missed)
     - 1.32
     - 2.81 (missed)
   * - ff, 1.62 V, 85 C, MIM low
     - 000 (465.1)
     - 1.81
     - 4.08
     - 3.37 (missed)
     - 1.40
     - 1.86
   * - ff, 1.62 V, 85 C, MIM high
     - 101 (446.6)
     - 1.91
     - 4.62
     - 0.75
     - 1.52
     - 1.86
   * - ff, 1.62 V, 0 C, MIM low
     - 000 (467.8)
     - 1.88
     - 3.97
     - 3.96 (missed)
     - 1.42
     - 1.93
   * - ff, 1.98 V, 0 C, MIM low
     - 110 (451.4)
     - 1.49
     - 3.86
     - 0.32
     - 1.21
     - 2.97 (missed)
   * - ss, 1.98 V, 0 C, MIM high
     - 111 (451.6)
     - 1.74
     - 4.52
     - 0.35
     - 1.46
     - 2.48 (missed)
   * - tt, 1.62 V
     - 000 (449.6)
     - 2.84
     - 4.33
     - 0.09
     - 1.54
     - 1.82
   * - tt, 1.98 V
     - 101 (447.9)
     - 1.61
     - 4.18
     - 0.46
     - 1.35
     - 2.53 (missed)

Idle current at the hot crossings is at most 0.40 uA. Start-up and decay hold at every
crossing. Device voltage holds at every crossing at 1.62 V and misses at every one at 1.98 V,
as at the corners. The largest drain or source junction forward bias over the crossings is
0.65 V (ff, 1.98 V, 0 C, MIM low). The stress bench's nine falling edges step by an eighth of a
450 MHz period, so at the two ff crossings with MIM high, where the carrier runs at 419 to
428 MHz, they leave gaps of 60.4 and 66.8 degrees against the 60 of stress_phases, and the
device voltage there is read at fewer phases than at the corners. The channel misses where the
MIM corner is opposite to the transistor corner, and at ff with 1.62 V and MIM low. The three
bits span 11.4% at ss_cold, so with the 1% window one code may spread by at most 1.136 over
every condition. The MIM corners alone move code 100 by 1.123 (456.3 to 512.3 MHz at ss,
1.62 V, 0 C) and by 1.094 at ff, 1.98 V, 0 C (403.0 to 441.0 MHz), and the supply, process and
temperature move it from 432.8 MHz (ss, 1.98 V, 0 C) to 492.7 MHz (ff, 1.62 V, 0 C), a ratio of
1.138. These misses are listed in signoff/pending.

Drawn core
----------

.. image:: tx_core_layout.png

layout/tx_core.tcl draws the core in Magic from the PDK's device generators (``make gds``), and
layout/plot.py draws the picture above. The cell is 114.8 by 259.6 um (29,803 um2). The header,
M1, the two damping switches, M2 and the footer form one column between the vdd and vss bands,
each device sharing a guard-ring side and a metal2/metal3 plate with its neighbour, so the
stack's series path is short and wide. The damping switches share a vss plate between them,
which a 2 um metal4 strip down the middle of the column joins to the vss band (about 1.05 ohm
at the typical sheet, carrying up to 101 mA for a few hundred picoseconds as the tank falls to
vss). Two mirrored tank rails (metal4 and metal5) run up both sides
to the coil pins. The kick, fixed and trim MIM units sit in mirrored arrays below the stack,
with dummies (both plates on vss) where an array edge would bias a unit. DRC is clean in the
PDK's KLayout deck and in Magic's full rules, and LVS matches 60 devices and 10 ports.

The first drawn core's extracted tank carried 165 fF (tank_p) and 261 fF (tank_n) of wiring to
vss and 23 fF across it, which lowered the carrier about 3.5% against the schematic. The tank coil was
lowered from 39 to 36.4 nH to re-centre it.

Resistance is not extracted, so the layout is held to a wiring budget worked out from the drawn
geometry and the PDK's sheet and via resistances (``klayout -zz -r layout/rbudget.py -rd
gds=build/gds/tx_core.gds``). The finger stripes count via1, metal1 along a twelfth of their
length and mcon, the plates metal2 and metal3 in parallel, and the rails metal4 and metal5 in
parallel.

.. list-table::
   :header-rows: 1

   * - Segment
     - Typical (mohm)
     - res high (mohm)
   * - vdd pin to header, header source fingers
     - 44
     - 75
   * - vtop: header drains, plate, M1 sources
     - 123
     - 216
   * - tank_p: M1 drains, plate, via3, rail to the coil pin
     - 176
     - 253
   * - tank_n: rail from the coil pin, via3, plate, M2 drains
     - 370
     - 575
   * - vbot: M2 sources, plate, footer drains
     - 294
     - 511
   * - footer source fingers, vss band to the vss pin
     - 44
     - 75
   * - series path, vdd pin to vss pin
     - 1050
     - 1705

The series path stays well under the 2.75 ohm that cost 0.38 ns of start-up at ss_cold in the
first cut. The diffusion contacts of the four stack devices add another 7.0 ohm (10.1 ohm at res
high), which the transistor models are assumed to include because they were characterised on
devices with contact rows like these.

Model
-----

model/tx_model.sv is a real-number SystemVerilog model of the macro. Data, the trim code and
tap_en go in, and the envelope and carrier at the 50 ohm load, the supply current and the tap
output come out. The switches close a driver delay after a rising data edge, and the edge kicks
the tank to a0. Half the difference of the tank nodes, a, then grows as

   da/dt = sigma a (1 - a^2 / A^2)

toward its settled value A, solved exactly over each time step. After a falling edge and its
delay, a decays as exp(-t / tau). The output follows g a through a first-order lag, which
stands for the match, and the carrier runs at f(code) with its phase set by each kick. The
supply current is the stack's current while the switches are closed and leakage otherwise,
plus the driver's charge at each data edge.

The model carries the tank's common mode, which relaxes toward its idle level while the
switches are open, and sets a0 and sigma at each edge between their values from idle and their
values one zero bit after a burst. With the damping switches holding the tank at vss, the common
mode is within 17 mV of vss both at idle and one zero bit after a burst, and the two fitted
states agree within 2% (at ss_hot a0 is 284 and 285 mV and sigma 1.064 and 1.065 per ns). The
model's decay is 1.8 to 2.5 ns against 4.0 to 4.8 ns on transistors (signoff run at commit
ffc478f), where before the change they were within 0.2 ns. The block bench core_tank at tt
shows the tank falling 30 dB in 1.18 ns and rf_out in 3.91 ns (make blocks at commit ffc478f),
so the match's own ring-down now sets the decay at rf_out. The model's lag is fitted over the
start-up, where the common-mode step of tank_p reaches rf_out, so it sits at its floor at tt and
ff_hot and misses that ring-down. Only the start-up is compared by a row (model_agreement).

The model bench (``make model``, one command bench of signoff/ook_tx.toml) makes every number
that it uses at the corner that it runs at, with the drawn core extracted:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block bench
     - How they are taken
   * - driver delays, charge per edge
     - benches/model_driver.sp: tx_driver loaded by the core, coil, match and tap, on its own
       supply, keying a one, one zero bit and a one
     - data at half supply to the mean of the on and on_b crossings
   * - a0 and sigma from idle and after one zero bit, A
     - benches/model_core.sp: tx_core with its coil, match and tap, the switch gates replayed
       from the driver bench
     - a straight line through ln(a^2 / (A^2 - a^2)) between 25% and 90% of A
   * - tau and the delay of the decay
     - the same record after the first burst
     - a straight line through ln(a) from 50% of A down to 30 dB below it
   * - common mode at idle, after a burst, and its recovery
     - the same record
     - the mean over a carrier period before, between and after the bursts
   * - match gain g and lag
     - the same record, rf_out against a
     - least squares over the start-up
   * - f(code)
     - the same bench at each of the eight codes
     - zero crossings at rf_out over the settled burst
   * - supply current
     - the same record
     - the mean over the settled burst, and before it

The driver's outputs are replayed edge by edge and then follow their mean over one carrier
period, so the carrier that the kick units couple back onto on and on_b is left out of the core
bench while a slow gate stays slow. The bench then runs the keying deck on transistors and the
model in Icarus on the same data edges, at the code nearest 450 MHz, and compares the start-up
edge by edge. It also runs the model on a 32767-bit PRBS15 at 50 Mb/s, slices its envelope with
the project's slicer, and takes the 99% occupied bandwidth of the carrier (meas/spectrum.py:
Welch's method with 65536-point Hann segments, the spectrum below 1.5 times the carrier, 0.5% of
the power left out on each side).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - start-up, model (ns)
     - 1.53
     - 2.19
     - 2.72
     - 1.23
     - at most 9 (own row)
   * - start-up, transistors (ns)
     - 1.83
     - 2.87
     - 2.94
     - 1.02
     -
   * - largest difference over the four edges (ns)
     - 0.30
     - 0.68
     - 0.22
     - 0.21
     - at most 1.5 at tt
   * - decay, model (ns)
     - 2.30
     - 2.48
     - 2.40
     - 1.77
     - at most 6 (own row)
   * - kick from idle, after one zero bit (mV)
     - 379, 375
     - 284, 285
     - 303, 305
     - 439, 439
     -
   * - growth from idle, after one zero bit (per ns)
     - 1.29, 1.31
     - 1.06, 1.06
     - 0.77, 0.78
     - 1.65, 1.65
     -
   * - A (V), tau (ns), match lag (ns)
     - 0.96, 0.66, 0.01
     - 0.77, 0.59, 0.19
     - 0.75, 0.53, 0.25
     - 1.13, 0.51, 0.01
     -
   * - PRBS15 errors at 50 Mb/s
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 99% occupied bandwidth (MHz)
     - 230 (336 to 566)
     - 235 (328 to 562)
     - 207 (334 to 541)
     - 239 (332 to 571)
     - stretch, printed
   * - average power under PRBS15 (mW)
     - 4.62
     - 2.83
     - 2.54
     - 7.66
     -
   * - second harmonic at rf_out, core bench (dBc)
     - -20.9
     - -26.9
     - -28.4
     - -15.4
     -

The model's average power under PRBS15 lies 8% to 16% below the transistors' under PRBS7,
because it leaves out the current of the start-up and decay transients and the charge that
lifts the tank from vss at each rising edge. A match lag of 0.01 ns is the floor of its fit,
where the output envelope follows the tank envelope within what the record resolves. Its
f(code) runs below the keying deck's carrier at the same code (0.25% at code 011 at tt),
because the core bench's switch
gates carry no ripple, so on the model a near tie between two codes can go the other way. The
second harmonic is not in the model, and it is left out of the bandwidth by the span above.
The model also leaves out the pulse that each data edge puts on rf_out through the DC block,
so its occupied bandwidth covers the carrier alone.

.. image:: model_keying.png

.. image:: spectrum.png

Trim search
-----------

At power-up, rtl/trim_search.sv sets the trim code on chip. It forces the carrier on, tries the
eight codes in turn, counts the carrier at each and keeps the code whose count is nearest to
450 MHz. The carrier reaches it through tx_tap, a squarer on tank_n inside the macro: an
inverter self-biased at its trip point by a 100 kohm poly resistor, fed from tank_n through a
capacitive divider (27 fF to the tank, 43 fF to a buffered copy of tap_en) that passes about
0.38 of the tank swing, and two buffers. While tap_en is low the squarer's header is open, its
output is held low and the tap draws leakage only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - reference clock, 32 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - bypass
     - input
     - static; 1 passes trim_pin through, and its fall starts a new search
   * - trim_pin[2:0]
     - input
     - static trim code used in reset, in bypass and after a failed search
   * - tx_data
     - input
     - transmit data
   * - carrier
     - input
     - from the macro's tap output
   * - data
     - output
     - to the macro's data pin: tx_data, or during the search 1 while a code is counted and 0
       around each code change
   * - tap_en
     - output
     - to the macro's tap_en pin: 1 during the search
   * - trim[2:0]
     - output
     - to the macro's trim pins
   * - done
     - output
     - 1 once the search has ended
   * - fail
     - output
     - 1 if no code counted within 12.5% of the target

A six-stage ripple prescaler divides the carrier by 64, and its last stage is synchronised into
the clk_ref domain by two flops. At each code the search waits 64 reference clocks, then counts
the prescaled rising edges over a window of 8192 reference clocks (256 us). A carrier at
exactly 450 MHz gives 1800 counts, so one count is 0.056%. A strictly nearer count replaces the
best one, so the lower code keeps a tie, and a count more than 225 from the target (a dead tap
or a carrier far outside the trim range) is never kept.

The search stops the carrier across every change of the trim pins: from trim_pin to code 000 at
the start, from each code to the next, and to the result at the end. data is held low for two
reference clocks before each change and two after it, and tx_data is ignored until done is
asserted, so no trim switch opens or closes under a running carrier. Each code is then keyed
afresh for its settling time and count window. tap_en rises four reference clocks before data
first does and stays high for the whole search. The search takes 66084 reference clocks
(2.07 ms), then asserts done with trim at the chosen code, or with trim at trim_pin and fail
asserted if no code was kept. In reset, data follows tx_data, tap_en is low and trim
follows trim_pin at once. bypass passes through a synchroniser, so the search stops within three
reference clocks of its rise. A reset or a bypass during the search hands data to tx_data and
trim to trim_pin on the same clock, so a carrier keyed by tx_data at that moment runs across the
change.

Calibration takes milliseconds, far too long for ngspice, so it runs on the model. Every
ngspice bench runs in the state that reset and bypass give, with tap_en low and the trim pins
from static sources, and the tap bench runs the tap from the off state with the data edge.
The testbench tb/tb_trim_search.sv checks the search around the model's f(code) (codes within,
at and beyond both ends of the range, an exact tie, dead codes, a dead tap, bypass during a
search and a new search after it), and that every code change falls at least one reference
period after data has fallen and one before it rises again, and tb/tb_reset.sv checks that no output is unknown during
or after reset in Icarus. flow/run.sh takes the logic through the PDK's stock OpenROAD flow for
sky130hd, at the slow and fast Liberty corners with a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks of the testbench
     - 0
     - 0
   * - unknown outputs after reset
     - 0
     - 0
   * - routing and antenna violations
     - 0
     - 0
   * - worst slack, slow corner (ss, 100 C, 1.60 V)
     - 0.586 ns
     - at least 0
   * - worst slack, fast corner (ff, -40 C, 1.95 V)
     - 0.151 ns
     - at least 0

The carrier clock is 1.667 ns (600 MHz), above the highest code at every corner, and times the
prescaler's first stage. The later stages are clocked by flop outputs and are not timed,
because each is the same flop at half the rate or less of the stage before it. tx_data reaches
data through a multiplexer and the flow's port buffers, a path that no row bounds. The digital side's own timing of tx_data into data sets the bit widths at the
macro pin and is outside this macro.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - tx_driver
     - three inverter chains from the data pin: on (four stages to 54/126 um), on_b (three
       stages to 55/110 um) and damp (three stages to 20/24 um); PMOS that are off while
       idle use L = 0.18 um
   * - tx_switch
     - PMOS header and NMOS footer, 600 um each at L = 0.18 um
   * - tx_osc
     - PMOS M1 302 um and NMOS M2 102 um at L = 0.15 um
   * - tx_kick
     - three 12.4 um MIM units from on to tank_p and three from on_b to tank_n
   * - tx_damp
     - two NMOS of 100 um at L = 0.15 um, one from each tank node to vss
   * - tx_trim
     - 5 fixed MIM units on tank_p and 11 on tank_n, and binary bits of 1, 2 and 4 units of
       9.7 um a side, each switched to vss by a 14 um NMOS a unit
   * - tx_match
     - 16.4 pF DC block, 3.5 pF shunt, 20.2 nH series coil (Q 30), 0.66 pF balance MIM
   * - tx_tap
     - self-biased inverter squarer (1/0.5 um) on tank_n behind a 27 fF and 43 fF MIM divider,
       100 kohm res_high_po feedback, a header and hold-down driven by a NAND of tap_en and its
       buffered copy, two buffers to 3/1.5 um
   * - tank coil
     - 36.4 nH, Q 30, lumped model outside the core

Changes from the original design
--------------------------------

The design carries over the technique of A Novel, High-Speed Image Transmitter for Wireless
Capsule Endoscopy (Sections 3 and 4), a 0.18 um design at 1.5 V. The changes and their reasons
follow.

Supply and devices. SKY130's 1.8 V devices run here from 1.62 to 1.98 V, and at ss and 0 C the
two thresholds of the stack add to about 1.47 V, which leaves about 0.15 V of overdrive. The
pair is therefore sized at the slow, cold corner, and the PMOS keeps the minimum length, where
its threshold is lowest.

Drive and gate-capacitance matching. The published oscillator is powered from the data signal
itself. Here the data pin is a CMOS input and the stack draws milliamperes, so a tapered driver
switches a PMOS header and an NMOS footer. Their gate areas are equal, which keeps the
published matching of gate capacitance between the two driver outputs.

Start-up. The published design reaches 6 ns with the largest coil and no tail current. At
SKY130's slow corner the supply edge gives the tank only 3 to 5% of its amplitude and the loop
grows at about 0.35 per ns, so the carrier took 10.5 ns at the code that the part uses there.
The kick capacitors step the tank to about a quarter of its amplitude from the same gate edges,
with no tail current, and they replace fixed MIM units, so the tank capacitance is unchanged.
Start-up depended on the kick while the tank rested at its own level: a review run on the
schematic with the kick units returned to vss took 12.5 ns at ss_cold. With the tank held at
vss, the same change gives 3.25 ns there (keying on the schematic, doc/failures.rst, Set stack
current with the tank held at vss). With the kick, the pair could be cut to 75%, which holds the
average power at tt at 5.15 mW and reduces the drive-dependent pull of the carrier. Since the
damping switches hold the tank at vss while idle, M1 also lifts tank_p with its whole gate drive
at each rising edge before tank_n follows through the coil, and the model's fitted kick is about
40% of the settled amplitude at every corner, so ss_cold starts in 2.9 ns instead of 4.4 ns.

Tank. The coil is 36.4 nH, close to the published 34 nH, with about 3.4 pF across the tank.

Decay. The published envelope filter is two series NMOS after the oscillator. Here two NMOS
switches pull the tank nodes to vss instead, so the decay is removed at its source and the
match loads tank_p directly. Each has the whole supply on its gate, about 8 ohm at 10 mV, and
they close just before the header and footer open, so the coil's current leaves by them and
does not charge the tank. A first cut with one switch across the tank closed after the
switches opened and, with its channel at the tank level, was weak at ss_cold, and turn-off
added about 0.4 V to the tank difference (doc/failures.rst, Turn-off charged the tank). Since
the tank now rests at vss, the header and footer use L = 0.18 um to hold off vdd while idle.

Match. The published match transforms about 726 ohm. Here it presents 115 to 125 ohm at tank_p,
so that its own ring-down stays under 1 ns, and a balance MIM on tank_n evens the tank nodes.

Device rating. The published design runs its stack from 1.5 V. At SKY130's 1.62 to 1.98 V the
self-biased stack's current follows the supply and the thresholds, and the half cycle in which
neither device conducts swings beyond the supply, so the devices carry more than their rating
at tt, ff_hot and 1.98 V (see Device voltage and Limitations).

Trim. A 3-bit bank was added, because the MIM corners, the supply and the pair's drive move the
carrier by several percent and the carrier must stay within 1% of 450 MHz. A cycle-count search
sets it at power-up from a squarer on the tank.

Limitations
-----------

The tank swings beyond the rating of the 1.8 V devices at tt (2.16 V), ff_hot (2.68 V), every
corner at 1.98 V (up to 2.68 V) and ff at 1.98 V and 0 C (2.97 V). The tap's devices also exceed
the rating at 1.8 and 1.98 V. While the tap is off and the carrier runs, the squarer pfet's gate
is pulled below vss (gate to body), and at 1.98 V the net en rings beyond both rails, which
stresses the devices that it drives. The rating holds at every corner at 1.62 V and at ss_hot
and ss_cold (see Device voltage). The device_voltage rows gate in signoff/ook_tx.toml and are
listed in signoff/pending, so the macro is not fit for a release. A stack current set from kit
devices can hold the settled swing, but not the edge events at 1.98 V, the channel at the 1.98 V
end of ss_cold or ff at 0 C (see Device voltage). The first rise from the tank held at vss pulls
tank_p below vss in the first carrier cycle, so M1's drain to source at tt reads 2.16 V against
a settled 2.02 V, and a limit on the settled swing alone has to leave room for it. The tank
nodes also differ by 28% in amplitude at ff_hot. The channel misses at the crossings listed
above. Two planted start-up faults of the driver are no longer caught, because the start from
the held tank is robust to slow switch edges (two gate typos in the driver are caught in their
place), and the model's decay no longer follows the transistors'.

The model starts every burst from one of two fitted states, from idle or one zero bit after a
burst, and interpolates between them by the tank's common mode. Its carrier carries no harmonics
and no phase noise. The model also leaves out the pulse that each data edge puts on rf_out
through the DC block, so its occupied bandwidth covers the carrier alone. No phase noise figure
is quoted. The trim search has been simulated only at RTL and through the stock flow's static
timing, not on the routed netlist, and calibration has been run only on the model.
