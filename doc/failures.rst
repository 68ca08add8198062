Design failures
===============

Each entry gives what failed, its cause and the fix.

Driver leakage at ff_hot
------------------------
With data held at zero the driver chains drew 7 uA at ff_hot, more than three times the
idle limit. An off pfet_01v8 at L = 0.15 um leaks about 32 nA per um there. Every PMOS that
is off while idle now has L = 0.18 um, which gives 0.025 uA and costs about 50 ps on the
rising data edge only.

Damp tapped from the on_b chain
-------------------------------
The first damp output hung off the on_b chain, so damp fell 97 ps after the switches began to
conduct and the damping switch fought the start-up. damp now has its own three-stage chain
from the data pin, skewed with strong pull-downs and weak pull-ups, so it falls about 120 ps
ahead of the switches at ss_cold.

Supply current as a conduction test
-----------------------------------
Timing switch conduction from the supply current gave early readings, because gate, well and
damp-edge displacement currents flow before any channel current. The driver bench now compares
each switch gate with the gate voltage at which a replica switch passes a tenth of the stack
current.

Tank imbalance from the match load
----------------------------------
The match loads tank_p alone with about 120 ohm, and a balance MIM that evens out capacitance
does nothing for that resistance, so tank_n swung 1.38 times tank_p at tt. Six more fixed
units on tank_n than on tank_p bring the ratio to 1.14 at tt. At ff_hot it is still 1.31,
which the plan's 20% budget does not cover.

Balance MIM sized for the wrong capacitance
-------------------------------------------
Sizing the balance MIM equal to the 3.4 pF shunt would have put that capacitance on tank_n
only, because the match coil cancels the shunt at tank_p. The match bench now reports the net
capacitance at the match input (0.66 pF at tt, mostly the DC block's residue), and the balance
MIM equals it.

Trim nodes pumped below ground
------------------------------
Open trim switch nodes pulled up to vdd were pumped to -0.55 V when the tank common mode fell
from about 1.8 V to 1 V at start-up, which forward-biased the switch drains. Each open node is
now held at its own tank node's DC level through a long 0.42/1 um NMOS.

Damping switch below threshold after the edge
---------------------------------------------
At ss_cold the damping switch measures 35 ohm at the stack's DC level (0.74 V), but once the
switches open the tank settles near 0.85 V and the device is below threshold (334 ohm). It also
saturates on the 25 to 30 mA of coil current left at the switch edge. Widening it beyond 400 um
did not shorten the worst decay, so the first cut kept 400 um, with 5.12 ns at tt as the worst
decay. The switch turned out to be too wide rather than too narrow (Damping switch too wide,
below).

Pair sized to 24 mS overran the average power
---------------------------------------------
The pair sized for 24.9 mS at ss_cold drew 7.5 mA at tt while oscillating and 7.1 mW average
under PRBS7, against 6 mW, because the self-biased stack carries about ten times its ss_cold
current at tt. Scaling the pair to 72% (18.4 mS at ss_cold) gives 5.84 mW, and start-up at
ss_cold still meets the 9 ns limit at 8.6 ns because the tank capacitance was cut at the same
time (next entry).

Start-up at ss_cold against tank capacitance
--------------------------------------------
With the pair at 75% of its first size, a 30 nH coil and the fixed MIM needed to bring the
carrier back to 450 MHz, the carrier took 9.5 ns to start at ss_cold. The growth rate falls with
the tank capacitance, so the coil went to 33 nH with less fixed MIM, which gives 8.6 ns with the
pair at 72%. A 40 nH coil started in 5.8 ns (pair at 75%) but moved the carrier from -6.4% at
ff_hot to +6.3% at ss_cold, beyond the trim range.

Carrier spread set by the pair's drive
--------------------------------------
The carrier rises about 2% at ss_cold and falls about 4% at ff_hot, against the MIM corner,
which would move it the other way. The pair drives a loaded tank Q of about 5 hard into
clamping, so the carrier depends on its drive. 450 MHz at tt was therefore placed between
codes 001 and 010, not between 011 and 100, which leaves codes on the side each corner needs.

Wide nfet_01v8 with no model bin
--------------------------------
An nfet_01v8 instance wider than about 1000 um in total found no model bin in ngspice. Wide
devices are kept below that, with fingers of about 10 um.

Start-up at the trimmed code
----------------------------
The keying deck held code 100, but channel trims ss_cold to code 001, which carries three more
trim units a side. At code 001 the carrier took 10.48 ns to start at ss_cold, against 9 ns. The
supply edge gives the tank a kick of only 3 to 5% of its settled amplitude there, about the
0.6 mA current step times sqrt(L/C), and the loop grows at about 0.35 per ns. Three attempts
were made, each measured with ``signoff sim`` on the schematic at the best code of each corner:

1. Three fixed MIM units a side were moved from vss to the switch gates (tx_kick), so the gate
   edges step tank_p up and tank_n down by about a quarter of the amplitude. Start-up at
   ss_cold and code 001 fell to 4.15 ns, but average power at tt rose to 5.99 mW against 6.
2. The pair was scaled to 75% (302 and 102 um), the coil raised to 38 nH to bring the carrier
   back down, and the trim units cut from 10.4 to 9.7 um. Start-up at ss_cold (code 011) was
   4.37 ns and average power at tt 5.19 mW, but the decay reached 5.39 ns at ss_cold and code
   100.
3. The damping switch was cut from 400 to 40 um (next entry) and the coil raised to 39 nH.
   Start-up is 4.26 ns at ss_cold (code 011), decay at most 4.75 ns (ff_hot, code 101), and
   average power at tt 5.21 mW.

Five kick units lengthened the decay
------------------------------------
Five kick units a side started the carrier in 3.16 ns at ss_cold, a nanosecond faster than
three, but the kick is reversed on the falling edge, and the decay at tt grew from 3.98 to
5.09 ns. Three units a side were kept.

Damping switch too wide
-----------------------
The 400 um damping switch is about 6 ohm at tt, far below the 50 ohm that critically damps the
tank. It held the coil current in a near short with an L/R of about 6 ns, so the tank voltage
fell to -28 dB and then rose again to -19 dB before the match had rung down. At 40 um (60 ohm
at tt) the worst decay over the corners fell from 5.39 to 4.41 ns at code 100, and the smaller
switch also takes about 0.3 pF off each tank node. Once keying read the decay at four
falling-edge phases, 40 um showed 5.43 ns at ff_hot. Widths of 28, 60, 80 and 100 um gave
6.16, 4.50, 4.45 and 4.53 ns as the worst over the corners, so the switch is 80 um.

Driver load from the kick units
-------------------------------
The kick units put 0.92 pF more on each switch gate. With the driver unchanged, on_b rose
106 ps after on fell at ss_cold (budget 50 ps), and with the smaller damping gate, damp reached
half swing up to 198 ps before the last switch opened, so the header, the pair and the damping
switch conducted together for a moment. The first stages of both chains were widened, the
on_b chain's last two stages were resized for about 2 pF, and the damp chain's last pull-up
was cut to 2 um. The skew is now at most 45 ps, and damp rises 117 to 231 ps after the last
switch opens (driver_delay, every corner).

Start-up at ss_cold on the extracted core
-----------------------------------------
The first-cut sizes were drawn before the kick units existed. Extracted (capacitance only),
that core started in 10.26 ns at ss_cold and code 100 against 8.62 ns on the schematic, and the
carrier fell about 4% (442.7 MHz untrimmed at tt), so channel missed at ff_hot (2.3% at code
111). The drawn tank carried 0.25 pF (tank_p) and 0.35 pF (tank_n) to vss and 0.10 pF across
it: about 12.5 fF of metal4-to-metal3 fringe per fixed MIM unit, the rails, and the interleaved
finger metal of the 400 um damping switch (most of the 0.10 pF) and of the pair.

The resized core (kick units, 75% pair, 80 um damping switch) was then drawn again. The tank
plates are as wide as the pair, the gate lines to the rails are narrow, and the bank's bottom
plates join through narrow bridges, which took the tank to 165 fF (tank_p) and 261 fF (tank_n)
to vss and 23 fF across it. The carrier still fell about 3.5% against the schematic, and the
coil was lowered from 39 to 36.4 nH to re-centre it.

Extracted core six times slower to simulate
-------------------------------------------
Magic extracts every finger as a device of its own, so the extracted core has 224 MOS devices
where the schematic has 59 instances, and a keying run took 2.5 minutes instead of 25 s. The
ci run would have taken about 40 minutes on 8 cores. The keying record was shortened to 60 ns
and 40 ns ones, the channel record to 60 ns a code and the trim sweep to 45 ns a code, and the
time step went from 10 to 20 ps, which moved the carrier by 0.01%. A keying run on the
extracted core now takes 52 s and a channel run 47 s.

Model parameters passed as Python reprs
---------------------------------------
The first model bench passed its fitted parameters to Icarus as NumPy reprs
(``np.float64(...)``). Icarus warned that each was not a real value and went on with the
defaults, so the model ran on made-up parameters and its record ended at time zero. Parameters
are now written as plain numbers, and any Icarus warning fails the bench.

Model decay starting before the data edge
-----------------------------------------
The first planted model fault (the last damp stage with its widths swapped) released the
damping switch early, and the decay fitted on the core bench started 0.9 ns before the switches
opened. The model's switch-open delay became -0.6 ns, which Icarus took as a delay that never
ends, so the model's envelope never fell. The delay is now held at zero or more, because a
decay cannot start before its data edge. That fault moved no model figure past its limit
(model decay 5.8 ns at tt against 6 ns), so the planted model fault is the narrow pull-up of
the last on stage, which the model catches at 9.50 ns at ss_cold (signoff run at commit
555d33c).

Model growth read from the common-mode step
-------------------------------------------
The first fit read the growth of the envelope at tank_p alone. At a rising edge from idle the
tank's common mode falls from 1.69 V to about 0.9 V, and that step alone has an envelope of
about 0.5 V, so the fitted growth rate (about 3 per ns at tt, ss_hot and ff_hot) came from the
envelope detector and the step, not from the loop. The kick, the growth, the decay and the
match lag are now fitted on half the difference of tank_p and tank_n.

Model start-up after one zero bit
---------------------------------
The model started every burst from the kick that follows a long zero. On transistors the tank's
common mode is still near 0.84 V one zero bit after a burst (1.57 V at idle, ss_hot), and that
edge starts in 3.15 to 3.25 ns against 1.95 ns from idle, so the model was 1.46 ns fast at
ss_hot (signoff run at commit a983c0a). The driver and core block benches now key a one, one zero bit and a one. The model
carries the common mode, which relaxes toward idle while the switches are open, and sets the
kick and the growth rate at each edge between their values from idle and after one zero bit.
The model's error at ss_hot fell to 0.29 ns (signoff run at commit 555d33c).

Model envelope averaged twice
-----------------------------
The model's parameters are fitted on envelopes averaged over one carrier period, and its
output was then measured through the same average again, which made the model's start-up 0.2 to
0.4 ns slow and its decay about 0.4 ns long. The model's own envelope is now measured as it is.
At tt the model's decay went from 4.64 ns (signoff run at commit a983c0a) to 4.11 ns against
4.25 ns on transistors (signoff run at commit 555d33c).

Replayed switch gates held on a ramp
------------------------------------
The core bench replays the driver's outputs edge by edge and then holds their mean. The held
level was followed directly by the next edge's first sample, so the gate voltage ramped across
the whole burst (on fell from 1.80 to 1.70 V over 28 ns at tt), and the settled figures were
read with the gates about 0.1 V low. The held level is now repeated up to the next edge.

Occupied bandwidth set by the second harmonic
---------------------------------------------
Taken over the whole spectrum, the 99% bandwidth of a transistor record is set by the second
harmonic at rf_out (-20.2 dBc at tt in the core bench), which holds more than the 0.5% upper
tail, and it read 565 MHz on the keying record at tt, against 245 MHz for the first model,
which has no harmonic. The
bandwidth is now taken below 1.5 times the carrier, which leaves the harmonics to the spurious
emissions, and the core bench prints the second harmonic beside it.

Tap squarer gate beyond its rating
----------------------------------
The first tap coupled tank_n to the squarer's gate through 50 fF with nothing to divide it, so
with the tap on at ff_hot the gate swung about 1.2 V around 1.08 V, about 2.28 V on the NMOS
gate against the 1.98 V rating. Its bench also raised tap_en before the operating point, so the
squarer's own start-up was never run, and run from the off state the first circuit put 3.02 V
(tt) and 3.38 V (ff_hot) from gate to source on the PMOS at the data edge. A 27 fF coupling MIM
and a 43 fF shunt MIM now pass about 0.38 of the tank swing. The shunt returns to en, a
buffered copy of tap_en, whose rise lifts the gate from 0 V to near its trip point, and a NAND
of tap_en and en opens the header only after en has risen. The tap bench raises tap_en with
the data edge from the off state and prints the squarer's largest device voltage (at most
1.93 V, ff_hot) and its start-up (at most 5.2 ns, ss_cold).

Driver outputs replayed flat
----------------------------
The core bench first replayed the driver's outputs sample by sample near each edge and refused
them if they moved elsewhere. The kick units couple the carrier back onto on and on_b through
the driver's output resistance (about 0.1 V peak on on at tt), so the check failed on a sound
driver. The replay now holds each output at its mean over the burst, and the model is compared
with the keying deck, which carries the ripple, to show that leaving it out costs little.

Trim search on a dead carrier
-----------------------------
The first search kept the code nearest the target even when every count was zero, so with no
carrier it ended with done asserted and code 000 (433 MHz at tt, 424 MHz at ss_hot) and nothing
flagged. The OR of the transmit data into the macro's data pin and the tap enable were not in
the logic either, so the flow never saw them. A count more than an eighth of the target away is
now never kept, an empty search returns trim to trim_pin and asserts fail, and the search drives
data and tap_en itself. The testbench has cases with a dead tap, dead codes and a distant table.

Tap frequency read over too short a window
------------------------------------------
The tap bench first compared the tap with the carrier over 18 ns, and at ss_hot the two fitted
frequencies differed by 0.038% while the carrier was still settling, close to the 0.05% first
chosen for the own row tap_frequency. The window was lengthened to 38 ns, which gave at most
0.013%, and the row, which only needs to catch a skipped or extra edge (several percent over the
window), was set at 0.1% before it was first committed.

Logic figures printed twice
---------------------------
The logic runner echoed the testbench's failure lines by matching lines that start with fail,
which also matched its own ``failures = N`` line, so that figure reached signoff twice. It now
matches only ``fail:`` lines.

Device voltage beyond the rating
--------------------------------
The stress bench reads gate to source, drain and body and drain to source of every core device
and driver output stage over nine falling-edge phases. In the signoff run at commit 2b8023d, on the extracted core,
every corner and supply end misses the 1.98 V rating: 3.19 V at ff_hot (M1, gate to drain),
3.43 V at ff with 1.98 V and 0 C, 2.53 V at tt, and 2.06 V at ss_cold (M1, drain to source, at a
falling edge), with drain junctions forward biased by up to 0.62 V.

Two causes set these figures. The stack is two diode-connected devices in series through the
coil, so its current follows (vdd - Vtp - Vtn)^2, and the current while on runs from 3.2 mA at
ss_cold to 8.4 mA at ff_hot. The pair also conducts only while tank_p is high, and clips there
to about vtop - vbot. In the other half both devices are off, and because the coil holds the
average difference at zero, that half swings beyond the supply (tank_n reaches 3.06 V at
ff_hot). At turn-off the coil current charges the tank until damp closes, which adds about
0.4 V at every corner, so even ss_cold at 1.62 V settles at 1.52 V and reaches 1.92 V at its
worst falling edge. To hold the rating, every corner would have to settle at or below the
ss_cold figure and lose most of the turn-off overshoot as well.

Seven attempts were run with ``signoff sim`` on the keying or stress bench with the schematic
core, each at the trimmed code of its corner. Attempts 1 to 4 used a copy of commit e78cd2d,
5 to 7 a copy of commit 140a106, with the change applied and not committed.

1. A clamp across the tank (two diode-connected 40 um nfets in series each way): the settled
   difference at ff_hot fell from 2.76 to 2.32 V, but tank_n still reached 2.67 V, because the
   common mode rises in the free half. The knee follows Vt and sits about 0.6 V higher at
   ss_cold, where 1.98 V still gave 2.21 V settled.
2. Series limits. Header and footer cut to 150 um gave 2.01 V settled at ff_hot but a start-up
   of 17.7 ns at ss_cold. An ideal 100 ohm in series with the header, with 10 pF to vss, gave
   1.64 V settled, 2.31 V on the first rise and 21.3 ns at ss_cold. The self-biased stack has
   about 0.1 V of overdrive at ss_cold, so any series drop starves its start-up.
3. The damping switch held at 0.3 V and 0.6 V while on: 3.06 and 2.99 V at ff_hot, too little
   loss.
4. M2's gate AC-coupled from tank_p and biased from an ideal 20 uA replica (2 mA in M2): ss_cold
   started in 3.47 ns, but at tt and ff the idle-to-on step of the tank's level (1.78 to about
   1.4 V) pushed M2's gate below threshold through the coupling capacitor, and no carrier
   started within 40 ns.
5. The header as a 4 mA mirror of an ideal reference, with vtop bypassed by 10 pF and precharged
   while idle: the settled difference ran from 1.00 V (ss_cold) to 1.38 V (ff_hot), but the
   bypass charge gave 2.54 V on the first rise at ff_hot, the carrier rose 8% (486 MHz at code
   000 at tt), and after one zero bit ss_cold took 21 ns to start.
6. The damp pull-up widened from 2 to 8 um, so damp closes sooner after the switches open: the
   worst falling edge at ss_cold fell from 1.91 to 1.85 V and at ff_hot from 3.17 to 2.99 V
   (the schematic core at commit 140a106 gives the first figures), the device peak at ff_hot
   stayed at 3.06 V on the first rise, and the decay at tt grew from 4.46 to 4.67 ns.
7. A 120 ohm load on tank_n through 20 pF, equal to the match's load on tank_p: 2.15 V settled
   and 2.59 V peak at ff_hot, but ss_cold trimmed to code 111 at 495 MHz, out of the channel,
   and its carrier did not start within a 60 ns one after one zero bit.

No attempt kept start-up, channel and output power while bringing every pair under 1.98 V. The
limit needs a stack current set by a reference rather than by the supply and the thresholds,
switched with the data, within the idle budget, and a turn-off that does not dump the coil's
current into the tank. That is a change of architecture with its own review, so device_voltage
stays listed in signoff/pending with these figures.

Set stack current from a replica
--------------------------------
The stack current was then set from a replica, as the failure above asks. Each attempt was run
on a copy of commit 2fceefa with the change applied and not committed, with ``signoff sim
signoff/ook_tx.toml stress`` and ``keying`` on the schematic core at the trimmed code of each
corner. The replica current came from an ideal source into a diode-connected nfet of 15 um at
L = 0.15 um (a fortieth of the footer), or a pfet of the same size for attempt 5, through an
ideal unity buffer, so the attempts show what the stack does with a set current and not what a
real reference adds. "Device" is the stress bench's largest pair over every core device and
driver output stage, the pass devices and kick drivers of the attempts included. The precharge
devices and the replicas were not read.

1. The on chain's last pfet sourced from the replica rail, so on swings between 0 V and the
   replica level, and vbot bypassed to vss by 2 to 20 pF and precharged to vss while data is
   zero. With the pfet's body at vdd, on never reached the rail and the footer gate was set by
   the kick ripple alone. With the body at the rail, the pfet still has only the rail voltage
   of drive (0.7 V at tt), so on rose over tens of nanoseconds, and the carrier at tt and
   ss_cold decayed before the footer carried its current and did not restart. At ff_hot and
   3 mA the settled difference was 1.38 V, but the first rise reached 2.05 V with 2 pF, and
   2.45 V with 20 pF.
2. The same rail passed to on by a 60 um nfet gated from the on chain, a 5 pF bypass precharged
   to vss, 3 mA. on settles within the edge, and tt held every pair at 1.92 V with start-up of
   1.73 ns. ff_hot reached 2.22 V. The settled difference was 1.29 V, but the tank's mean level
   sits at vdd less M1's source-gate voltage (about 1.3 V), so tank_n rose to 2.22 V after a
   falling edge, where the trim bank's bias devices have their gates at 0 V, and the first rise
   gave 2.19 V because the precharged bypass lets the stack run unlimited until vbot charges.
   ss_cold read 2.00 V (M1, drain to source, at a falling edge), since the footer level there
   does not bind, and its start after one zero bit took 7.99 ns against 3.13 ns after a long
   zero. The carrier at code 000 rose to 493.6 MHz at tt and 521.6 MHz at ff_hot but stayed at
   451.1 MHz at ss_cold, a spread of 1.156 that three bits of at most 1.8% cannot span.
3. As attempt 2 without the precharge: the first rise fell to the settled difference, but
   vbot then starts high, the kick decays before the footer pulls it down, and start-up took
   11.2 ns at ff_hot and 13.5 ns at ss_cold.
4. As attempt 2 with vbot precharged by a diode-connected nfet (2/0.5 um) instead of a switch,
   a 3 pF bypass, and the set current per corner as a threshold-over-resistor reference would
   give it (2.3 mA at ff_hot, 2.8 at tt, 3.2 at ss_hot, 3.5 at ss_cold). ss_hot held 1.80 V and
   tt 1.87 V, but ff_hot still read 2.15 V (tank_n after a fall) and ss_cold 2.01 V. Start-up
   after one zero bit took 12.4 ns at ss_cold and 8.89 ns at tt, and the decay took 6.80 ns
   at tt and 7.39 ns at ff_hot against 6 ns.
5. The limit at the header instead: on_b pulled down to a pfet replica rail by a 110 um pfet,
   vtop bypassed to vdd by 5 pF and precharged to vdd while data is zero, 3 mA. The tank's mean
   level then follows vss, the first rise at ff_hot reached 2.21 V and the device peak 2.45 V,
   tt carried 4.7 mA with 2.24 V, and ss_cold did not start after one zero bit.
6. Both limits together, as attempts 2 and 5 with the header's replica set at 4 mA and then
   8 mA against the footer's 3 mA, each switch node bypassed by 5 pF and precharged to its rail.
   The tank's mean level then sits between the rails, so the largest junction forward bias fell
   to 0.04 V, tt held 1.86 V, and ff_hot read 2.02 V, where the core and the bank stay at 2.00 to
   2.02 V and on_b overshoots vdd at a falling edge through the tank_n kick units. Start-up
   took 6.6 ns at tt and 6.9 to 7.4 ns at ff_hot, ss_cold started at no code, and the carrier at
   code 000 rose to 503.6 MHz at tt and 546.1 MHz at ff_hot. The pfet that pulls on_b down to
   its rail has only the rail's 0.5 V of drive at ss_cold, below its threshold there.
7. As attempt 6 with that pull-down an nfet gated from the on_b chain and the header's replica
   at 6 mA. ff_hot read 2.03 V and tt 1.85 V, but ss_cold still started at no code, and
   start-up took 8.7 ns at ff_hot and 9.5 ns at tt, because on and on_b now step only to their
   rails and both kicks shrink with them.
8. As attempt 7 with the kick units moved off on and on_b to two nodes of their own, driven
   rail to rail in phase with the switches. Start-up took 4.7 ns at tt and 6.0 ns at ff_hot,
   ss_cold oscillated at only 0.09 V (code 111, 507 MHz), and ff_hot read 2.07 V on the kick
   nodes' own drivers, which ring past vdd at a fall, with the closed trim switches at 2.04 V
   because their drains are pulled below 0 V.

The attempts show four causes that a set current alone does not remove. A limit at one switch
leaves the tank's mean level near the other rail (about 1.3 V at ff_hot with the footer
limiting), so tank_n passes 1.98 V after a fall at any current that keeps start-up at ss_cold,
and the trim bank's bias and switch devices and the damping switch, whose gates sit at a rail,
read it. Attempts 6 to 8 show that a limit at both switches centres the mean level. A bypass
that keeps M2's transconductance must be precharged to start within 9 ns, and the precharge
lets the stack run unlimited for the first nanoseconds, which sets the first rise. The carrier
rises 10 to 21% at tt and ff_hot with the smaller swing but not at ss_cold, where the limit
does not bind, so the spread outgrows the trim span. Switch gates that step only to their rails
lose the kick, and limits that bind at ss_cold starve the stack there even with the kick
restored. The next circuit therefore needs both limits with a current law that leaves ss_cold
unlimited, each bypass precharged to its operating level, kick units with their full step on
nodes that no longer ring past a rail, gate levels of the trim bank inside the rails, and the
carrier's pushing kept equal at every corner. The circuit of commit 2fceefa stays, and
device_voltage stays listed with its figures.

Trim bank nodes missing from the extracted core's record
--------------------------------------------------------
The stress bench first probed the trim bank's switch and inverter nodes as v(xdut.xcore.xtrim.en0),
which names the schematic's hierarchy. The extracted core is flat, the nodes come out as
xtrim_en0, and ngspice refused every such vector. The bank's inner nodes are now ports of
tx_trim and nets of tx_core, so one name reaches them on the schematic and on the extracted
core. LVS is unchanged.

Trim code stepped under a running carrier
-----------------------------------------
The trim search held the data pin high from code 000 to code 111, so each newly opened bit's
switch node was pumped below ground while its bias device's gate sat at vdd. The search now
drops data for two reference clocks before each change of the trim pins and keeps it low for
two after, and the testbench fails a change made while data is high or within one reference
period of an edge.

Match bench operating point through the transient fallback
----------------------------------------------------------
The match bench drives its input and balance nodes with AC current sources into capacitors, so
they had no DC path. ngspice found the matrix singular, failed gmin and source stepping, and
reached the operating point only through its transient fallback. Each node now has 1 Gohm to
ground, which moves the input resistance by 0.001 ohm.

CI past 30 minutes with the stress bench
----------------------------------------
The stress bench adds eleven extracted runs of about 90 s each, and CI on a clean clone took
30 min 21 s at commit 2b8023d. signoff starts rows in the order they are written, so the three
100 Mb/s streams of stream_100_every_corner (about 215 s each) started last and ran alone for
the final two minutes, and the drawn core's sign-off ran before the macro's. That row now comes
first among the own rows and the two sign-off runs go side by side, which gave 28 min 52 s at
commit cbbc710.

Turn-off charged the tank
-------------------------
The damping switch across the tank closed 120 to 230 ps after the last switch opened. In that
window the coil's current charged the tank, and the tank difference rose 0.35 to 0.48 V above
its settled value at the worst falling-edge phase. At ss_cold the switch could not have helped
earlier either, because its channel sat at the tank level with 1.62 V on the gate (176 to
1677 ohm). Each tank node now has its own nfet to vss with the whole supply on its gate, and
damp rises 117 to 221 ps before the last switch opens (driver_delay at tt, ss_cold and ff_hot,
commit ffc478f), so the coil's current leaves by the two switches and the tank falls to vss
within a quarter period. On the schematic core (signoff
sim stress and keying on the working tree before commit ffc478f) the earlier damp took the
worst fall at ff_hot from 3.13 to 2.68 V with 40 um switches, below the settled 2.76 V, and
with 100 um switches the largest device voltage at ss_hot and ss_cold fell from 2.01 and
2.06 V to 1.82 and 1.84 V. Keyed at 20, 28,
40, 60, 100 and 140 um a side, the worst decay at ss_hot was 5.94, 5.60, 5.36, 5.11, 4.81 and
4.70 ns, so the switches are 100 um. The tank now starts every burst from vss, and M1 lifts
tank_p with its whole gate drive before tank_n follows through the coil, which starts the
carrier at ss_cold in 2.9 ns instead of 4.4 ns.

Header leakage with the tank held at vss
----------------------------------------
With the tank held at vss, M1's gate is at 0 V while idle and M1 conducts, so the header alone
holds off vdd. At L = 0.15 um it leaked 9.6 uA at ff_hot against the 2 uA limit (signoff run
of the faults' clean pass at the first cut of the change). Header and footer are now drawn at
L = 0.18 um, which keeps their gate areas equal, and idle current at ff_hot is 0.40 uA.

Match lag below the fit's floor
-------------------------------
With the tank starting from vss, the common-mode step of tank_p reaches rf_out through the
match, and the output envelope rises with the tank envelope or slightly ahead of it. The model
bench fits the match lag over 10 ps to 5 ns and refused the fit at tt and ff_hot because the
best lag lay at 10 ps. A best fit at the floor now stands for a lag below what the record
resolves, and a best fit at the ceiling, where the output does not follow the tank, is still
refused.

Start-up faults outrun by the held tank
---------------------------------------
The two planted driver slips (the last on_b pull-down at 5.5 um for 55 um, and the last on
pull-up at 12.6 um for 126 um) slowed start-up at ss_cold beyond 9 ns while the kick units
started the tank. With the tank held at vss, M1's own step starts the carrier, and at ss_cold
the slips give 6.48 ns on transistors (on_b) and 2.95 ns on transistors and 2.56 ns on the model
(on), in the signoff run at commit ffc478f. Both stay planted and listed in signoff/pending as
misses. A slip in the new turn-off, the last damp pull-up at L = 1.5 um for 0.15 um, delays the
damping switches and is caught by key_clean.

A sweep of every tenfold width and length slip and every one-net typo in the driver, on a
plain deck at ss_cold, found no decimal slip beyond 6.3 ns, because the held tank starts
robustly. Two gate typos are planted instead. fault_circuit_start wires the middle on_b
pull-up's gate to its own drain, which holds the header weakly on, and key_fast catches it with
36.45 ns at ss_cold. fault_circuit_model_decay wires the last damp pull-up's gate to its own
drain, which closes the damping switches weakly, and the model's decay then reads 8.02 ns at
ss_cold against 6 ns (model_key_clean_ss_cold), so the model-moving circuit fault is met again.

Switch gate skew after the longer switches
------------------------------------------
At L = 0.18 um the header and footer carry 20% more gate load, and the skew between on and on_b
grew from 26 to 105 ps at ss_cold (driver_delay, commit ffc478f) against the 50 ps budget of
the design review. Scaling the on_b chain's last two stages by 1.2 left it at 104 ps. The on_b
rise stayed at 0.48 ns and its fall slowed from 0.43 to 0.46 ns, so the larger stages loaded
the chain as much as they sped it. The change was not kept, and the skew stays open as finding
51 of doc/design_review.rst.

Set stack current with the tank held at vss
-------------------------------------------
With the turn-off fixed, the stack current was set again, in three attempts on a copy of commit
5d2f332 with the change applied and not committed, on the schematic core at the trimmed code of
each corner. In every attempt the six kick units were tied to vss instead of on and on_b, which
keeps the tank load and takes the tank's ripple off the switch gates. With the tank held at vss
the kick is no longer needed, because that change alone gave start-up of 3.25 ns at ss_cold,
1.83 ns at tt and 1.01 ns at ff_hot (``signoff sim`` keying), against 12.5 ns without the kick
before the tank was held. It also took the driver's output stages at 1.98 V from 2.11 to 2.12 V
down to 2.02 to 2.03 V (stress at tt and ff_hot), still above the rating, because on and on_b
still pass the rails by up to 0.04 V at their edges.

1. The header's on-level from a current replica. The last on_b pull-down was sourced from a rail
   at the gate voltage of a diode-connected pfet of a fortieth of the header's width, fed a
   fortieth of a clip current by an ideal source through an ideal unity buffer, and the footer
   stayed rail to rail. A probe deck (a 60 ns one, one zero bit and a 20 ns one at code 100,
   start-up read on the tank difference) gave, at a 12 mA clip, a settled difference of 1.84 V
   at ff_hot and 1.66 V at tt and start-up of 5.4 and 5.9 ns, but 9.3 ns at ss_cold, where the
   rail left the header 1.23 V of gate drive. With header and footer at 1200 um, ss_cold took
   7.5 ns at 12 mA and 6.2 ns at 16 mA, where ff_hot already settled at 2.08 V. A clip of 20 to
   30 mA is needed at ss_cold to start within 5 ns, so a constant clip either starves ss_cold or
   leaves tt and ff unlimited.
2. A series pfet of 1200 um at L = 0.18 um between vdd and the header. Its gate was held at vdd
   less a pfet and an nfet threshold by kit devices alone, a 20 um pfet and nfet diode-connected
   at L = 0.15 um over ten 0.42 by 8 um nfets in series with their gates at vdd, with 3.6 pF of
   MIM on the gate. The limit then follows the stack's own thresholds, and at ss_cold the gate
   sits at 0.41 V. Stress and keying at every corner gave settled differences of 1.74 V at tt,
   1.61 V at ff_hot, 1.38 V at ss_cold and 1.24 V at ss_hot, and devices at 2.04 V at tt (M1,
   drain to source), 2.09 V at ff_hot (tank_p's damping switch, gate to drain, at a fall),
   2.30 V at ff, 1.98 V, 0 C, where the difference settled at 2.26 V, and 2.25 to 2.36 V at
   1.98 V. Start-up took 7.32 ns at ss_cold, 13.5 ns at ss_hot and 14.7 ns at ff_hot with
   1.62 V, and the carrier at code 000 rose to 520.0 MHz at ff_hot against 452.6 MHz at code 001
   at ss_cold.
3. As attempt 2 with an 1800 um series pfet and 1.25 pF of MIM from its drain to vdd. Settled
   differences of 1.83 V at tt, 1.91 V at ff_hot, 1.42 V at ss_cold, 1.36 V at ss_hot and 2.45 V
   at ff, 1.98 V, 0 C, and devices at 2.11 V at tt and 2.18 V at ff_hot (M1, drain to source),
   1.82 and 1.91 V at ss_hot and ss_cold, 2.45 V at ff, 0 C (M1, gate to drain) and 2.28 to
   2.35 V at 1.98 V. Five mismatch samples at ff_hot gave 2.11 to 2.18 V. Start-up took 3.05 ns
   at tt, 7.83 ns at ss_hot, 5.44 ns at ss_cold, 4.88 ns at ff_hot and 9.25 ns at ff_hot with
   1.62 V. The channel bench put code 000 at 444.9 MHz at ss_cold, 446.0 MHz at ss_hot,
   462.0 MHz at tt and 502.2 MHz at ff_hot, a ratio of 1.129 within the 1.142 that the bank's
   1.120 span at ss_cold allows with the 1% window. At ss_cold with 1.98 V, where the limit
   barely binds, code 000 fell to 429.2 MHz with a span of 1.107, so the corners spread by 1.170
   against 1.130 and no re-centring of the coil meets both ends. With 10, 20 and 40 pF from the
   series pfet's drain to vdd in place of the 1.25 pF, the pair kept more of its drive, so
   ff_hot settled at 2.01, 2.09 and 2.18 V and ff at 0 C at 2.46 to 2.51 V, with code 000 at
   497.6, 491.5 and 482.5 MHz at ff_hot. vtop still came within 0.05 V of vdd in every cycle at
   ff_hot and reached it at tt, because the 1800 um series pfet runs in triode and holds its
   drain near vdd, and M1's drain to source stayed at 2.10 V at tt. The review of this work
   (doc/design_review.rst, findings 55 to 62) ran the 28 pF case with the series pfet at 900 um,
   where it saturates: vtop then stayed 0.30 V below vdd, ff_hot settled at 1.78 V with M1 at
   1.72 V and code 000 at 494.1 MHz, and ss_cold and ss_hot started in 6.5 and 7.2 ns, but
   ff_hot still read 2.10 V at its edges, tt 2.07 V at a fall and ff at 0 C 2.39 V, and ss_cold
   with 1.98 V put code 000 at 433.3 MHz, a spread of 1.140 against 1.128.

Four causes keep the device-voltage rows out of reach of a set current. Edge events hold every
1.98 V condition at 2.05 to 2.11 V at any settled difference down to 1.20 V: tank_p's damping
switch just after a fall, with tank_p at -0.08 to -0.14 V, the closed trim switches at a fall,
and the header at ff as the idle vtop is pulled to -0.09 V while on_b falls. The kept circuit
shows them too, under its larger swing. The channel needs the limit to bind at ss_cold with
1.98 V as well, where the self-biased stack pulls the carrier to 429 to 433 MHz. The two-diode
reference drives the series pfet 3.4 mV/K harder toward cold, twice what holds the swing, so ff
at 0 C settles 0.54 V above ff_hot. At tt, where the limit barely binds, vtop still rises above
vdd at some falls. The circuit of commit 5d2f332 stays, the three device-voltage rows stay
listed with these figures, and the window is worked in doc/design_review.rst (Window of the set
stack current).

Driver replay hid a slow switch gate
------------------------------------
The core bench held each replayed driver output at its mean from 1.5 ns after its edge to the
next edge. A gate that was still settling was therefore replayed at its burst average, so with
the middle on_b pull-up's gate wired to its own drain the model started in 8.57 ns at ss_cold
while the transistors took 36.45 ns. After the edge window each output now follows its mean over
the next carrier period, taken every 0.25 ns, which still leaves out the carrier that the kick
units couple onto on and on_b but keeps the slow fall. With that slip the model's core bench
then finds no carrier at any code at ss_cold, in line with the transistors' 36.45 ns, and the
unfaulted model figures moved by at most 0.01 ns at every corner.

Set stack current through a threshold reference
-----------------------------------------------
The stack current was set a fourth time, on a copy of commit 83a6cb7 with the change applied
and not committed, with the core left as drawn. The core's supply pin moved from vdd to a net
vcore, fed from vdd by a series pfet at L = 0.18 um with a MIM bypass on vcore, and the series
device's gate was set by a new block, tx_bias, as a mirror output. The coil was raised to
re-centre the carrier, and the trim search waited 1024 reference clocks after reset for the
bias. The figures below come from ``signoff sim`` and ``signoff run`` on the extracted core
unless a run is named as schematic.

1. A window probe, with an ideal current into a diode of a hundredth of the series device's
   width, which is not a design. With 900 um, 10 pF and 3.5 mA every corner settled at 1.15 to
   1.36 V of tank difference and started within 2.9 ns at its trimmed code, but at ss_cold codes
   000 to 010 did not start, because the series device near its knee took 0.19 V of the 1.62 V
   supply. 4.5 mA at 900 um, or 3.5 mA at 3600 um, ran every code. With 1200 um and 10 pF of MIM
   on vcore, start-up at ss_cold took 7.6 to 14 ns before and after re-centring the coil,
   because the tank first grew on the charge of the bypass and then sagged below 90% while vcore
   settled. With 20 pF it took 2.9 ns at 42.5 nH, where ss_cold trims to code 111. The largest
   trim step at ss_cold grew with the coil, from 1.74 to 1.76% at 36.4 nH to 1.78 to 1.88% at
   42.5 nH, and fell with a larger series device and bypass (1.77% with 2400 um and 30 pF at 8
   mA). At a constant current the fast corner kept too little swing to pull its carrier down, so
   ff at 1.98 V and 0 C put code 000 at 497.7 to 499.8 MHz against code 111 at 487.0 to 488.2
   MHz at ss_hot, a ratio of 1.022 to 1.024 against the 1.020 that the 1% window allows. It
   needed about 6 mA there against 4 to 5 mA at the slow corners.
2. tx_bias as a threshold reference, on its own bench (schematic, series device 1200 um, vcore
   held at 1.3 V). An 8/4 um nfet's gate-source voltage across 3.4 Mohm of res_high_po_0p35, a
   pfet mirror with a cascode, six copies of the reference nfet over a 150 kohm tail that
   cancels the reference's fall with temperature, and a mirror diode of six strings of forty
   0.42/0.18 um pfets in series, so that the diode follows the series device's threshold, with a
   0.42/5.3 um pfet above it that takes gate drive off as vdd rises. It set 4.90 to 5.73 mA at
   every corner, supply end and 0 C, started from a 1 us supply ramp within 5.7 to 9.8 us, drew
   0.58 uA at ff_hot with the series device, and spread by 4.2% per sigma over ten samples at
   ff_hot and ss_hot. Its 287 devices are over twice the macro's 111, and in the macro, with
   nine strings for an 1800 um series device, the keying bench at tt took 378 s alone on one
   thread against 83 s for the kept circuit, so this diode was not kept.
3. As attempt 2 with a single 0.42/0.5 um mirror diode and 6.8 Mohm, a series device of 1800 um
   with 30 pF on vcore and a 41.0 nH coil, in the whole macro (``signoff run`` of the
   configuration, stopped in the fault reruns). The bias set 4.03 mA at ss_cold and 7.94 mA at
   ff_hot on its bench and started within 7.7 to 12.7 us. On the extracted core every row of the
   specification that the kept circuit meets was met except the two PRBS7 rows at 50 Mb/s and
   the average power, whose stream runs had not finished after 40 minutes while the fault reruns
   and a review shared the machine. Alone on one thread the stream bench at tt later gave zero
   errors and 4.16 mW in 203 s, against 169 s for the kept circuit, and keying at tt took 106 s
   against 83 s. The other figures were start-up 2.94 ns worst, decay 4.74 ns, reach 2.82 dBm,
   carrier error 0.82% worst at ss_hot, trim step 1.756% at ss_cold and 1.769% over its mismatch
   samples, idle current 0.74 uA at ff_hot and model agreement 0.92 ns. The device voltages fell
   to 2.07 V at tt, 2.32 V at ff_hot, 2.34 to 2.36 V at 1.98 V and 2.41 V at ff at 0 C, against
   2.16, 2.68, 2.48 to 2.68 and 2.97 V, but the series device ran in triode at the fast corner
   and left ff_hot settling at 2.17 V and ff at 0 C at 2.28 V. The largest pair moved to the
   trim bias devices, gate to drain, with their gate at a trim pin at vdd while tank_p falls to
   -0.26 V at each rising edge. The single diode spread the series current from 3.39 to 10.44 mA
   over ten samples at ss_hot and ff_hot, against the own window of 3.5 to 9 mA.

Attempt 3 was not kept. The mismatch of its small diode left the current window, which the
review of this work showed also moves ff_hot's carrier out of the trim range at three sigma, and
the review found four more major faults (doc/design_review.rst, Review of tx_bias and the series
limit). A reference that keeps attempt 2's matching with a handful of devices, a series device
that saturates at the fast corner, and a change for the trim bias devices' rising-edge stress
are needed before a set current can land. The circuit of commit 5d2f332 stays, and the three
device-voltage rows stay listed with these figures.

Device voltage read against vdd for a body on vcore
---------------------------------------------------
In the first runs of the threshold-reference attempts the stress bench still read M1's body, the
header's source and body and the trim inverters' pfets at vdd, while the core's supply pin,
which carries them, had moved to vcore. M1 then read 2.199 V gate to body at ff_hot with 10 pF
on vcore, where against vcore it read 2.086 V. For the later runs the measurement's device list
took those terminals from vcore and gained the series device. That change went with the attempts
and is not in the committed measurement, because the core's supply pin stays on vdd, so a later
circuit that moves the pin must carry it and its tests.
