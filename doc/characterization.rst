Characterization
================

Every cell is simulated in ngspice on the PDK's own device models (libs.tech/combined, section from the
corner's process) and on the netlist that signoff re-simulates: the schematic for own cells, and for the
anchors the C-only extraction that ``signoff extract`` writes to build/extracted. ngspice runs with the
PDK's own settings, the set commands of libs.tech/ngspice/spinit (``ngbehavior=hsa`` and
``ng_nomodcheck``), which each job folder's .spiceinit carries, because ngspice reads them before the deck.
Without them the combined set gives pfet_01v8 its tt parameters at ff. A pfet of W/L 1/0.15 at 1.95 V and
25 C then drives 221.0 uA, its tt current, where the ff section gives 233.0 uA, and keeper_latch's S to Q
delay at ff_n40C_1v95 (282.3 ps slew, 77.75 fF) came out at 492.3 ps against 466.8 ps in signoff's
re-simulation. At 25 C the pfet of the ss section moves by 0.2 %, and the tt section and the older set
do not move. One job holds one table
of one cell at one corner. It runs in its own job folder with one ngspice process in pipe mode, so the
models are loaded once per job, and every probe of the job is a transient with ``alter``\ ed sources. Input edges are straight ramps whose 20 to 80 % time is the table index, so the full ramp is the
index over 0.6. Thresholds, slew derate and units are those of the shipped sky130_fd_sc_hd headers, which
the run reads and checks for agreement before it starts.

Cells
-----

The own cells are drawn from sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 with L = 0.15 um, one
subcircuit to a file in cells/sky130, with a TOML description of the same name that gives the pins, the
Liberty function, the arcs, the leakage states and the ``when`` states of input pin power. Ports follow the
kit's order: inputs, then VGND VNB VPB VPWR, then outputs. No instance carries ``m=``, because ngspice can
drop it on a subcircuit. Widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 14 22 44 20

   * - cell
     - ports
     - structure
     - Liberty model
   * - clock_buffer
     - A, X
     - two inverters, n 0.42 and p 0.84, then n 1.26 and p 2.52
     - combinational, X = A
   * - tg_latch
     - D, GATE, Q
     - GATE inverter to gate_n (n 0.42, p 0.64), D inverter to d_n (n 0.42, p 0.64), transmission gate
       from d_n to iq_n while GATE is high (n 0.42, p 0.42), storage inverter from iq_n to iq (n 0.42,
       p 0.64), clocked feedback inverter from iq onto iq_n while GATE is low (stacks of n 0.42 and p 0.42),
       output inverter from iq_n to Q (n 0.65, p 1.0)
     - latch, enable GATE, data_in D
   * - keeper_latch
     - S, R, Q, Q_N
     - cross-coupled inverters on iq and iq_n (each n 0.42, p 0.42), set pull-down on iq_n gated by S and
       reset pull-down on iq gated by R (each n 0.84), output inverters from iq_n to Q and from iq to Q_N
       (each n 0.65, p 1.0)
     - latch with preset S and clear R, S and R never both high
   * - storage_6t
     - WL, BL, BL_N, Q, Q_N
     - cross-coupled inverters on Q and Q_N (pull-downs n 0.64 of length ``pull_down_length``, 0.15 um,
       pull-ups p 0.42), pass gates from BL to Q and from BL_N to Q_N gated by WL (n 0.42), cell ratio 1.52
     - latch, enable WL, data_in BL, BL_N the complement of BL
   * - sky130_fd_sc_hd__dlxtp_1
     - D, GATE, Q
     - the kit's layout, extracted with capacitance by ``signoff extract``
     - latch, enable GATE, data_in D

The storage pair of each latch is named in its description, first the node with the polarity of Q: iq and
iq_n on both own latches, a_560_47 and a_713_21 on dlxtp_1. ngspice folds the case of node names, so an
internal node q would be the port Q itself. The own latches therefore name their storage nodes after the
Liberty state, IQ and IQ_N. The output inverters of both own latches have the sizes of dlxtp_1's output
stage. The areas of the own cells are the footprints of whole hd placement sites (six, eleven, eight and
three), because no layout is drawn. The description is refused when its netlist's ports differ in order
from its ports, when the storage pair is neither internal nodes of the subcircuit nor its two outputs,
and, for a latch with preset and clear, when a leakage or ``when`` state has both high, or sets the pin that
writes one value beside a stored Q of the other.

storage_6t has no output stage, so its storage nodes are its outputs Q and Q_N, which ngspice knows inside
the cell as q and q_n, and its description names them as the storage pair. The pull-down length is the one
parameter ``pull_down_length`` of the subcircuit, so that a change of the pull-downs changes one number. The
description marks BL_N with ``complement = "BL"``: the two bit lines always carry opposite levels and switch
together, and a bench that drives one of them drives the other with the complementary ramp. Because the
outputs are the storage nodes, the description gives its own load index (``load_pf``), which replaces the
corner's and must stop at ``SENSE_LOAD_PF``, the capacitance of a sense stage (10 fF). It runs from the
corners' first load, 0.5 fF, to 10 fF in seven geometric steps, so the slew axis and every other index of
the corner stay as they are. The bit lines rest high while WL is low, which ``rest = {BL = 1, BL_N = 1}``
states. A leakage state may leave open an input that has a rest level, and the bench then holds that input
there. The description is refused when its load index passes ``SENSE_LOAD_PF``, when a leakage or ``when``
state gives BL and BL_N one level, when a ``when`` state of a bit line names its complement, and when a
complement pairs anything but the data pin of a latch with an enable.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - table
     - stimulus
     - figures
   * - combinational arc
     - a rising and then a falling input ramp at each point of the corner's slew and load index, side
       inputs held at the arc's state
     - cell_rise, cell_fall, rise_transition, fall_transition, rise_power and fall_power, and the input
       capacitance at the middle slew and lightest load
   * - latch enable arc (GATE to Q)
     - D changes with the latch closed, and GATE then opens at the table slew, once for each output edge
     - the same figures against the opening edge
   * - setup and hold
     - a D edge against the closing GATE edge at each point of the corner's constraint index, GATE's slew
       by D's
     - the offset found by bisection, against the falling edge of GATE
   * - min_pulse_width
     - a high pulse on GATE that loads new data, at each slew of the corner's pulse-width index, once
       loading a 1 and once loading a 0
     - the shortest width that still loads the data, by bisection, the greater of the two
   * - preset and clear arc (S or R to Q and Q_N)
     - the other pin of the pair starts high and falls on the steepest slew, so that the latch holds the
       opposite value, and the pin then rises and falls at the table slew at each slew and load point
     - cell_rise, rise_transition and rise_power of a preset arc, or the falling three of a clear arc,
       and the pin's capacitance on its arc to Q
   * - preset or clear pulse width
     - a high pulse on S or R with the latch holding the opposite value, at each slew of the pulse-width
       index
     - the shortest width that writes the latch, by bisection
   * - input pin power
     - for each ``[[input_power]]`` entry of the cell description, a rising and a falling edge of the pin at
       each slew of the index, with the other inputs (and a latch's stored value) held at the entry's
       ``when`` state
     - rise_power and fall_power of an ``internal_power`` group on the input pin with that ``when``
   * - leakage
     - each listed state set up by edges and then held
     - supply power in each state

The closing GATE edges that precede a measured opening edge use the steepest slew of the corner. Only the
opening edge is measured, and a slow closing edge would lengthen the run at every slew.

The preset and clear bench (piqrit/characterize/preset_clear.py) serves any latch with ``preset`` and
``clear`` in its ``[latch]`` table. A preset arc drives its output to 1 and a clear arc drives it to 0, so
S to Q is a positive_unate preset arc and S to Q_N a negative_unate clear arc, and R the reverse. An arc has
one output edge, and the falling pin edge that follows it switches no output, so its energy is booked on
the pin under ``when`` states that already hold the pin's value (S when !R&Q). In those input pin power
runs the measured pin starts high, writing the stored value. In a leakage run with S and R both low, the
pin that writes the stored value starts high and falls. A cross-coupled pair whose pins are all low at time
zero could otherwise come up at its balanced point.

Pin capacitance is the input source's charge over the swing.

The write port of storage_6t is characterized as a latch with enable WL and data_in BL. Its arcs and
constraints are those of the other latches, with the rules below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - table
     - rule
   * - BL and BL_N to Q and Q_N
     - WL held high, both bit lines switching together, and both storage nodes carrying the table's load,
       as a differential sense stage loads them alike, which is also the slower write
   * - WL to Q and Q_N
     - the bit lines settled at the new value before WL opens
   * - setup and hold of BL and BL_N
     - setup with ``SENSE_LOAD_PF`` on Q and on Q_N, because a loaded node is slowest to write, and timed
       to the later of the two nodes' crossings, and hold with both unloaded, because an unloaded node
       flips soonest; BL_N's rise_constraint is BL's fall_constraint, since the pair switches together
   * - min_pulse_width of WL
     - ``SENSE_LOAD_PF`` on both nodes, timed to the later crossing, the greater of loading a 1 and loading
       a 0
   * - BL and BL_N capacitance
     - from the bit line's first input pin power run, with WL low. With WL high the charge drawn from a
       bit line includes the current through the pass gate, which grows with the ramp and is no
       capacitance: a trial library over commit 81624d0 took 6.93 fF on the arc's middle slew at
       sensor_sleep, outside signoff's own 0.177 to 3.17 fF, against 0.177 fF with WL low
   * - leakage
     - both stored values with WL low and both bit lines high (``!WL&Q``, ``!WL&!Q``), and both written
       values with WL high, which the energy benches need
   * - max_capacitance
     - ``SENSE_LOAD_PF`` on Q and on Q_N at every corner

The bit lines are driven as a pair, so every arc and constraint of BL_N describes the same write as the
corresponding one of BL, and a late BL_N is timed by its own arcs and checked by its own setup (the hold of
both bit lines is written at sensor_burst and ss_n40C_1v28 alone, section Between grid points).
Each arc is timed with the pair switching together, not with the other bit line settled first. signoff
drives a ``legal = "BL ^ BL_N"`` pair together, and a write with BL_N already low lifts Q from a point
where both nodes have sunk towards ground: at sensor_sleep, on the steepest slew with 10 fF on both nodes,
BL to Q rises in 646 ps after BL_N settled first against 1080 ps with the pair together
(tests/test_storage_write.py, ``test_bit_line_settled_first_gives_a_faster_write``). Tables timed that way
would lie far outside signoff's 5 % on delay. The joint write is the slower of the two, so the tables bound
a skewed pair from above. The BL and BL_N arcs and capacitance hold for bit lines driven as ideal ramps.
Through a driver cell the write current flows back into the driver, so a timed path through the bit lines
fails the specification's 10 % (see signoff/pending).

Writing a 1 into Q is the slower edge at every entry of every corner: in the libraries of commit 634d71f,
BL to Q cell_rise exceeds cell_fall by a factor of 1.06 to 5.71, most at sensor_coldstart on the steepest
slew and the lightest load (tests/test_storage_write.py holds the order at every entry). An
n-channel pass gate passes a 0 strongly and a 1 only to VDD less its threshold, so on a write of a 1, Q_N
falls through its pass gate first and Q then rises through its pull-up. At sensor_sleep with 10 fF on both
nodes, Q lies below VDD/2 when Q_N has fallen to 10 % of VDD, and VPWR gives more than twice the charge that
BL gives over the write (tests/test_storage_write.py). The pull-up is weakest at ss and -40 C, where the
ratio is largest.

Energy
------

The internal energy of an edge is the energy drawn from VPWR over the edge's window, less leakage, and on
a rising output less the load's share. The energy drawn is VDD times the charge drawn, which ngspice
integrates in the deck itself (section Settling and time step). A window runs from the start of the input
ramp to the start of the next edge, or to the end of the run.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - term
     - value
   * - leakage
     - the leakage power of the state before the edge up to the input's midpoint, and that of the state
       after it from there on, both taken from the cell's own leakage table
   * - load's share
     - C VDD times the output's rise over the window, on rising outputs only, because the charge that a
       falling output dumps into VGND never passed through VPWR
   * - window closed
     - the energy over the first half of the window lies within ``WINDOW_SETTLED`` of the energy over the
       whole window, or within ``ENERGY_FLOOR`` of it for energies near zero

A point whose window has not closed is run again with the wait doubled, in the same count of runs as the
settling of the output. The current at the window's end is never used as the leakage. An edge that changes
the leakage state never returns to the earlier current, and the internal nodes of a closed latch take
about 100 us to reach their static current at sensor_sleep. Every leakage job of a run therefore finishes
before any arc or input pin job starts, and those jobs subtract the values of the leakage table that the
library carries. A state of the edge that matches no leakage state of the description stops the cell.

An edge of S or R switches both outputs of keeper_latch, and STA adds up the internal energy of every
output arc that the edge fires. Each arc's energy is measured with its own output loaded and the other
output unloaded. The arc carries half of the energy at the first load index, and all of what its own load
adds beyond that, so the two arcs together give the edge's energy at any pair of loads where the energy
grows linearly with each load. signoff simulates no preset or clear energy on this cell, because no input
sequence that it allows shows the arc's energy alone. The rule is checked on the ideal-switch case below
and on a table of energies linear in both loads.

A write of storage_6t switches both storage nodes, and both carry the load in the arc runs. The write's
energy drawn from VPWR, less leakage and less the load's share on the node that rises, is booked half on the
arc of each node. OpenSTA weighs the arcs of one output from BL and from BL_N by their activity, so it takes
this share once per write. Through its pass gate the bit line itself charges part of the rising node's load,
so at the largest load VPWR can give less than the load's share and an arc's energy lies below zero. It can
never lie below half the load's C VDD\ :sup:`2`, because VPWR gives no energy back over a write. In the
libraries of commit 634d71f the arcs lie below zero only at the last load, at every corner but sensor_sleep,
and lowest at ff_n40C_1v95 with −1.656 fJ, 8.7 % of that floor. tests/test_energy.py holds every arc of the
cell above the floor, and those of every other cell above zero.

signoff's comparison takes the same supply energy. At sensor_sleep on the steepest slew and the first load,
its supplies give 3.102 fJ for a write of each value, and the rise_power plus fall_power of the Q arc and of
the Q_N arc are 1.557 fJ each (report.json of ``signoff run signoff/piqrit_sky130.toml`` at commit 634d71f).

The bit lines of a pair switch together on every edge, and a power tool counts the toggles of each pin, so
each of BL and BL_N books half of the pair's input pin energy.

Input pin edges that switch no output, such as GATE closing on dlxtp_1 or D moving while the latch is
closed, are booked on the input pin. Each ``[[input_power]]`` entry names the pin and a ``when`` state that
holds every output still. The bench stops the cell when an output lies further than ``HOLD_EXCURSION``
(10 % of VDD) from its rail at any time of such a run, or ends it further than ``SETTLED`` (2 %), because
the condition then does not hold the output. These are the limits of a hold probe. A band of 2 % over the
whole run is too narrow, because a 10 ps edge of GATE, S or R couples 2.0 to 2.4 % of VDD onto the outputs of
tg_latch and keeper_latch at tt_025C_1v80 and ss_n40C_1v28 (``make library JOBS=8`` on a tree over commit
0a59779 that held the own latches, which stopped those cell-corners under the earlier band).

Constraint probes
-----------------

Each constraint is found by bisection. A relaxed probe runs first (D far ahead of the closing edge, or an
enable pulse much wider than the delay), and it must be decided at the new value, otherwise the cell stops
with the deck named. Inside the bisection a probe that breaks the rule of its constraint fails and moves
the bracket, and the cell goes on. The bisection probes both ends of its bracket first. The relaxed offset
is one of them (the passing end of setup and pulse width, the failing end of hold), and its transients are
taken from the relaxed probe instead of being run again. Every bisection starts from the same two ends,
and every probe's tail starts from the corner's wait, whatever its neighbours needed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - constraint
     - a decided probe passes when
   * - setup
     - Q ends at the new value, and the D to Q delay is at most ``PUSH_OUT`` (10 %) over the relaxed
       probe's
   * - hold
     - Q ends at the old value, and at no time of the run does it lie further than ``HOLD_EXCURSION``
       (10 % of VDD) from that value
   * - min_pulse_width
     - Q ends at the new value, and the GATE to Q delay is at most ``PUSH_OUT`` over the relaxed pulse's,
       both when the pulse loads a 1 and when it loads a 0, and the table takes the greater width and the
       run records which value set it
   * - min_pulse_width of a preset or clear pin
     - Q ends at the value that the pin writes, and the pin to Q delay is at most ``PUSH_OUT`` over the
       relaxed pulse's

Where the outputs are the storage nodes, as on storage_6t, a write is done only once both nodes have
crossed, Q at its own edge and Q_N at the other. The delay of setup and min_pulse_width, in the relaxed
probe and in the bisection alike, therefore runs to the later of the two crossings. On a write of 0 the pass
gate pulls Q down while WL is still high, whatever the offset, and the pull-up raising Q_N finishes the
write. Timed on Q alone, the setup of a write of 0 would end where the pair only just resolves, and Q_N would
cross tens of nanoseconds after its arc. The cell is symmetric, so BL's fall_constraint equals its
rise_constraint within the bisection resolution at every entry (tests/test_storage_write.py).

Recovery and removal are not built yet, because they belong to the flip-flop anchor on the pending list.

A probe is decided once Q ends the run within ``SETTLED`` of a rail, has moved by no more than ``DRIFT``
(a tenth of that band) over the second half of the tail after the last edge, and the latch's storage pair
holds the same value. The pair is given by ``storage`` in the ``[latch]`` table of the cell description,
first the internal node that has the polarity of Q and then its complement (a_560_47 and a_713_21 on
dlxtp_1), and the bench saves both. The pair holds a value once its two nodes end the run more than
``PAIR_RESOLVED`` of VDD apart, and the sign of the difference gives the value. A pair named the wrong way
round disagrees with Q in every run, so the first relaxed probe stops the cell. Until the probe is decided
it is run again with its tail doubled, in at most ``RETRIES`` runs, and a probe that is still undecided
fails. The rule applies to the relaxed probes as well as to those of the bisection. The table result counts
the undecided probes under ``undecided``.

Both conditions matter at low VDD, where a latch that closes near its hold boundary resolves over tens of
nanoseconds. In one hold probe of dlxtp_1 at sensor_sleep, Q lay 10 mV above ground and was still rising
one wait (5.25 ns) after the close, and it reached VDD within 21 ns of the close. In the hold_fall probe at
11.81 ns by 11.81 ns with D 183.6 ps after the close, Q stayed inside the band with little drift until the
first tail ended 25 ns after the close, while the storage pair lay 31 mV apart. Q reached 0 V 73 ns after
the close, and the longer runs that the pair condition asks for fail the probe.

The setup rule measures push-out from the D edge. A latch that has been open for a long time before D
arrives is not counted as late. Pulses narrower than their ramp are triangles whose 50 % width is the
probed width. A pulse that loads a 0 can need more width than one that loads a 1. In signoff's
re-simulation tg_latch at sensor_coldstart still held its 1 through a GATE pulse of 402.7 ps, where the
table, then measured loading a 1 only, gave 358 ps. A pulse of zero width is a triangle that just reaches
VDD/2. Where even that one writes the latch in time, no narrower pulse of the slew exists, so the entry is 0
and its bracket has no failing end. dlxtp_1 on the older set at ff_n40C_1v95 loads a 0 with a pulse of zero
width at the 1.5 ns slew.

The bisection stops once its bracket is no wider than its resolution, and the passing end of the bracket is
written. The resolution is 0.5 % of the relaxed delay, and at least 1 ps, but never more than
``BOUND_SHARE`` (a quarter) of the bound that judges the table, 5 % or 2 ps of the constraint, taken at the
end of the bracket nearer zero. A constraint near zero is therefore bisected to 0.5 ps, and the table and a
second bisection of the same point, each the passing end of its own bracket, differ by at most a quarter of
the bound. A bisection takes at most ``MAX_HALVINGS`` (20) halvings, counted from ``FINEST``, the
resolution at a constraint of zero (0.5 ps), which takes a bracket of up to 524 ns down to it. The widest is tg_latch's
at sensor_coldstart, 353 ns, where the closing GATE ramp alone is 144 ns long.

The rules are checked against a positive latch of ideal switches (tests/cases/switch_latch.spice) whose
storage node is Q, charged through a pass switch with the time constant τ. Its storage pair is Q and its
complement through ideal buffers, which hold a value whenever Q lies inside the band, so the known answers
are those of the rule on Q alone. With steep edges its setup and
min_pulse_width are τ ln 2 and its hold is −τ ln(1 / (1 − ``HOLD_EXCURSION``)). The test works out the
exact values for the ramps, the bench load and the switches' hysteresis, and allows 2 % of τ plus the
bisection step.

The preset and clear bench is checked in the same way against a set-reset latch of ideal switches
(tests/cases/switch_set_reset.spice). S and R close switches of 5 kohm from Q to VPWR and VGND, and a keeper
of switches holds Q while both are low. Q_N and the storage pair copy Q and its complement through ideal
buffers. The set and reset delays are τ ln 2 after the pin passes VDD/2 by the switches' hysteresis h, the
transitions are τ ln 4, and the shortest pulse is τ ln(1 / (0.5 − h / VDD)), because Q must pass VDD/2 by h
before the switch opens or the keeper pulls it back. S sees 1 fF to VGND and 1 fF to VPWR, so its
capacitance is 2 fF, a rising S hands C VDD\ :sup:`2` of the second back to VPWR and a falling S draws it.
The set's energy is therefore (20 fF − 1 fF) VDD\ :sup:`2` at every load, and each of its arcs carries half.
The test allows the same 2 % of τ plus the bisection step on the times, and 2 % on the energies.

The write port is checked against a 6T cell of ideal switches (tests/cases/switch_6t.spice). WL closes
switches of 10 kohm from BL into Q and from BL_N into Q_N, a keeper of switches holds the pair while WL is
low, and a capacitor between Q and Q_N stands for the gates of the cross-coupled pair, so that the load on
one node slows the other. Driven apart, each node charges with τ = 10 kohm (2 fF + 2 × 4 fF + C), and the
bit line's ramp through that RC gives the arc delays and transitions in closed form. Setup and the WL pulse
width are taken with τ at the last load and hold with τ at none, so a bench that loaded the wrong nodes
misses the answers. The pass switches draw nothing from VPWR, so each arc's energy is minus half the load's
C VDD\ :sup:`2` apart from the 1 fF that BL_N sees to VPWR, and each bit line books half of that 1 fF's
C VDD\ :sup:`2` as input pin energy. The test allows the same 2 % of τ plus the bisection step on the times,
and 2 % on the energies and capacitances.

signoff compares constraints only roughly, and it probes storage_6t's setup and WL pulse width with the
first load index (0.5 fF) on Q and Q_N. At that load the write still works 30 % short of the tables, which
are taken at ``SENSE_LOAD_PF``, so signoff reports them as too large at some corners. Its ``differs`` key
holds for every cell of a configuration, so these items stand on the pending list as ``tool:`` rows. The
project's own check, tests/test_sense_load.py, runs decks of its own (not the benches) at one point of the
sensor_sleep library, WL and BL both at 0.5956 ns: setup and the WL pulse width with 10 fF on both nodes
must pass at the table value and fail 10 % short of it. The setup of a write of 0 is checked the same way
at the steepest slews, judged on Q_N. The margins catch a table off by a factor of 2, and one taken with the
write of 0 timed on Q, which lies 27 % low there. The test does not check storage_6t's hold, which the
sensor_sleep library now carries; the check between grid points and signoff's rough comparison hold it.

Settling and time step
----------------------

Each edge is followed by a wait, first 0.5 ns times (1.8 V / VDD)\ :sup:`4`, or ``first_wait_ns`` of the
corner's grid where the corner file gives one. sensor_coldstart gives 16 ns, because dlxtp_1 takes 11.4 ns
from D to Q there at 1 fF and about 67 ns at 0.1602 pF, which the guess of 3.6 ns does not reach within its
doublings. Where the output has not
settled within 2 % of its rail (``SETTLED``), or an energy window has not closed, the point is run again
with the wait doubled, in at most ``RETRIES`` runs. A load column keeps the longest wait it needed, so the
following rows start from it.

The deck integrates with Gear's method, because the trapezoidal rule rang on the supply current after long
steps. It also tightens ngspice's truncation error control with ``TRUNCATION``
(piqrit/characterize/testbench.py). ngspice's default chgtol of 1e-14 C is ten times the charge of a 1 fF node at 1 V, so under
the defaults the error estimate never cut a step on these cells, and the largest step alone set the
accuracy. Take the last setup_rise probe of dlxtp_1 at sensor_sleep, at 11.81 ns by 11.81 ns, over 47 ns.
Under the defaults, a largest step of 100 ps put Q's 50 % crossing 28.5 ps later than a run at 0.4 ps. With
trtol 1, reltol 1e-4 and chgtol 1e-16 C, a largest step of 1 ns put it 0.98 ps late and Q's transition
0.6 % long, in 286 time points against 117789 (a probe run on an uncommitted tree over commit 2720bfa). The
deck takes chgtol 1e-17 C.

The charge drawn from the supply and from each input is integrated inside ngspice. A behavioural current
source copies the source's current into a capacitor of ``CHARGE_SCALE`` after time zero, so the operating
point holds no charge, and that node's voltage is the charge over the capacitance. The deck's own method
integrates it, so the charge agrees with the charges on the cell's capacitances at any step. A trapezoid
over the sampled current does not: at clock_buffer's slowest point at sensor_sleep, with a largest step of
716 ps, it put rise_power 2.4 % below a run at 0.4 ps, where the integrator gave +0.02 % (the same probe
run). Energies and input capacitances are read from the integrators. The leakage bench still averages the
sampled current over its settled end.

Every transient takes a largest step of its own: its fastest measured edge, as a 20 to 80 % time, divided
by ``STEP_RATIO``, and never shorter than the corner's ``max_step_ps``. Under the truncation control,
ngspice shortens its steps at the edges itself, so the ratio only keeps each edge sampled. The edges counted
are these:

- An arc point counts its timed input ramp and both output transitions. The steep closing enable and data
  edges that only set the state of a GATE to Q run are left to ngspice's breakpoints. The output
  transitions are guessed before the run from the points of the table already measured: the point one slew
  faster at the same load where there is one, and in the first row the last two points extrapolated along
  the load axis. The first point of a table runs at the corner's step.
- A constraint point counts the data ramp, from which setup's push-out is timed, and the output transition
  of its relaxed reference run. The closing enable is left to the breakpoints. The reference runs at the
  step of the point before, and a table's first point at the corner's step. It runs again where its own
  output edge asks for a shorter step, and at a first point where it allows a longer one, so that the
  probes of a point and its reference share one step.
- A pulse-width point counts the enable ramp and its relaxed run's output transition. The steep data edge
  only sets the state.
- An input-power run counts its ramp, because no output switches.
- Leakage keeps a step of its own (below).

A run whose measured edges ask for a shorter step than it had is run once more at that step, so a guess that
was too long costs a run and never accuracy. Each job's result.json records the step of every point, the
steps of its transients (stop time over largest step) and the time points that ngspice reports for them. A
probe deck repeats the last transient with the step that it used. A transient that stops with "timestep too
small" at a PWL breakpoint is run again with a step 3 % shorter, at most three times.

``make bench JOBS=3`` at commit 1930099 characterizes dlxtp_1 at sensor_sleep under the corner rule
(``--step-rule corner``, every transient at the corner's 4 ps) and then under the edge rule, on the same
deck, and gives the figures below. It ran on three of the cores 2 to 7 while the step study held the other
three, so its core-seconds are longer than on an idle machine, but both halves ran under the same load. At
commit b5f28ea, under ngspice's default tolerances and ``STEP_RATIO`` 48, the same cell-corner took 9.55 M
steps and 784 core-seconds under the corner rule and 8.34 M steps and 712 core-seconds under the edge rule.

.. list-table::
   :header-rows: 1

   * - table kind
     - transients, corner / edge
     - steps (M), corner / edge
     - time points (M), corner / edge
     - core-seconds, corner / edge
   * - D to Q
     - 69 / 87
     - 1.10 / 0.09
     - 1.11 / 0.13
     - 119 / 20
   * - GATE to Q
     - 68 / 80
     - 2.70 / 0.24
     - 2.72 / 0.32
     - 272 / 41
   * - setup, hold and pulse width
     - 690 / 701
     - 5.36 / 0.59
     - 5.42 / 0.77
     - 565 / 130
   * - input power
     - 38 / 38
     - 0.38 / 0.01
     - 0.38 / 0.02
     - 59 / 22
   * - leakage
     - 6 / 6
     - 0.01 / 0.01
     - 0.01 / 0.01
     - 6 / 6
   * - total
     - 871 / 912
     - 9.55 / 0.93
     - 9.63 / 1.25
     - 1021 / 218

The core-second ratio is 4.67, the step ratio 10.3 and the ratio of time points 7.7. The edge rule takes more
transients, because each constraint point's first reference runs again at its own step and more arc points
run again at a shorter one. The largest change of the edge rule against the corner rule, by ``piqrit
compare``, is +0.074 % on a delay (D to Q cell_fall), +0.410 % on a transition (D to Q fall_transition),
-0.088 % on an energy (D rise_power when !GATE&!Q) and -0.75 bisection resolutions on a constraint
(hold_falling).

The corner's step, the rule's floor, was chosen under ngspice's default tolerances, before the truncation
control. The table below is the fastest point of clock_buffer (A to X, smallest slew, 0.5 fF) at several
steps. It
was made with ``.venv/bin/python scripts/step_study.py --corner CORNER --steps-ps 0.1,0.5,1,2,4,8`` at
commit 0a77d95 for sensor_sleep and tt_025C_1v80, and at commit 6b6d1ea for the other corners (with
``--steps-ps 0.05,0.1,0.25,0.5,1,2`` at ff_n40C_1v95). The chosen step is the longest that keeps the delays
within 0.2 % and the transitions within 0.7 % of the shortest step.

.. list-table::
   :header-rows: 1

   * - corner
     - step (ps)
     - cell_rise (ps)
     - cell_fall (ps)
     - rise_transition (ps)
     - fall_transition (ps)
   * - tt_025C_1v80
     - 0.1
     - 48.640
     - 56.150
     - 11.533
     - 10.366
   * - tt_025C_1v80
     - 1 (chosen)
     - 48.631
     - 56.123
     - 11.606
     - 10.406
   * - tt_025C_1v80
     - 4
     - 48.228
     - 55.719
     - 12.202
     - 10.981
   * - sensor_sleep
     - 0.1
     - 231.506
     - 311.725
     - 52.421
     - 55.261
   * - sensor_sleep
     - 4 (chosen)
     - 231.092
     - 311.352
     - 52.479
     - 55.296
   * - sensor_sleep
     - 8
     - 230.333
     - 310.506
     - 52.813
     - 55.515
   * - sensor_burst
     - 0.1
     - 113.866
     - 149.711
     - 24.488
     - 25.209
   * - sensor_burst
     - 2 (chosen)
     - 113.778
     - 149.610
     - 24.593
     - 25.255
   * - sensor_burst
     - 4
     - 113.536
     - 149.322
     - 24.744
     - 25.388
   * - sensor_coldstart
     - 0.1
     - 293.152
     - 501.442
     - 84.116
     - 83.421
   * - sensor_coldstart
     - 4 (chosen)
     - 292.654
     - 500.898
     - 84.100
     - 83.437
   * - sensor_coldstart
     - 8
     - 291.724
     - 499.851
     - 84.043
     - 83.497
   * - ss_n40C_1v28
     - 0.1
     - 132.738
     - 195.892
     - 30.711
     - 31.269
   * - ss_n40C_1v28
     - 2 (chosen)
     - 132.522
     - 195.630
     - 30.746
     - 31.291
   * - ss_n40C_1v28
     - 4
     - 132.071
     - 195.130
     - 30.874
     - 31.337
   * - ff_n40C_1v95
     - 0.05
     - 35.151
     - 44.762
     - 8.749
     - 8.258
   * - ff_n40C_1v95
     - 0.5 (chosen)
     - 35.154
     - 44.754
     - 8.771
     - 8.267
   * - ff_n40C_1v95
     - 1
     - 35.143
     - 44.740
     - 8.831
     - 8.301

The ratio comes from ``.venv/bin/python scripts/edge_step_study.py --jobs 7 --out build/step_study_new``,
run from the tree of commit 025f3b1. It runs the fastest, a middle and the slowest point of every arc of both
cells at every corner on a 1 by 1 grid, at the rule's step S and at a tenth of the corner's step, which is
ten or more times shorter than S. It holds each point to delays within 0.2 % and transitions within 0.7 %,
and energies at the slowest point within 1 %, of that shorter run. It runs each input-power table at its
slowest slew the same way, with the energy bound. It characterizes every constraint and pulse-width table of
dlxtp_1 at the rule and runs both ends of every final bracket again at a tenth of the corner's step, each
against a reference run at that step, and asks for the same verdicts. A point decided otherwise is bisected
again at both steps to a hundredth of its resolution, from its bracket widened by its own width on each side,
and the study gives the move of the boundary in resolutions. The table gives that run. At the time of writing
119 of its 120 jobs had ended after 140 minutes. The hold_rise table of sensor_coldstart, whose runs at a
tenth of the corner's step last through 144 ns ramps and their tails, had not, so its 9 points are not in
the table, and the run's report, study.txt, was not yet written. The figures are read from the result.json
of each ended job.

.. list-table::
   :header-rows: 1

   * - corner
     - longest arc step (ps)
     - largest delay difference (%)
     - largest transition difference (%)
     - largest energy difference, slowest arc points (%)
     - largest input-power difference (%)
     - constraint points decided otherwise / checked, largest boundary move (resolutions)
   * - sensor_sleep
     - 1460.2
     - -0.040
     - +0.402
     - +0.021
     - -0.029
     - 2 / 39, +0.070
   * - sensor_burst
     - 722.7
     - +0.028
     - +0.378
     - +0.101
     - +0.047
     - 2 / 39, -0.020
   * - sensor_coldstart
     - 1352.3
     - -0.037
     - +0.541
     - -0.017
     - -0.225
     - 1 / 30, -0.062
   * - tt_025C_1v80
     - 342.0
     - +0.051
     - +0.309
     - +0.116
     - +0.163
     - 1 / 39, +0.034
   * - ss_n40C_1v28
     - 405.6
     - -0.038
     - +0.424
     - -0.017
     - -0.075
     - 2 / 39, +0.066
   * - ff_n40C_1v95
     - 321.0
     - +0.046
     - +0.320
     - +0.242
     - +0.202
     - 2 / 39, +0.042

Every arc and input-power point lies within its bound. Ten of the 225 constraint points checked are decided
the other way at the shorter step, against the requirement that none is. At each of them the bracket's end
lies within a tenth of a resolution of the boundary, and the boundary moves by at most 0.070 resolutions
between the two steps (hold_rise [1][1] at sensor_sleep), so the written constraint moves by at most one
resolution. At sensor_burst, setup_fall [1][0] was bisected the same way on an uncommitted tree over commit
2720bfa, before the charge integrators: the boundary lay at 121.250 ps at the rule's 10 ps, 121.211 ps at
5 ps, 121.328 ps at the corner's 2 ps and 121.211 ps at 0.2 ps, against a resolution of 3.45 ps. The
corner's step moved it further than the rule's step there, so a check of exact verdicts at the final bracket
finds such points under any two steps.

In the study of commit b5f28ea, under ngspice's default tolerances, ``STEP_RATIO`` had to be 48: at 12 the
slowest points of dlxtp_1 failed at four corners, up to 0.94 % on a delay and 3.8 % on an energy, and
constraint and pulse-width probes kept the corner's step.

Leakage
-------

The internal nodes of a closed latch discharge slowly through off devices, so a hold of a few
nanoseconds overstates its leakage many times. Each state is therefore held for 100 us with a step of a thousandth of the run. The current averaged over the last 5 % must lie within 1 %
of the current at a third of the hold, otherwise the hold is made ten times longer, at most twice, and then
the cell stops.

Slew range and max_capacitance
------------------------------

Each corner's slew index must reach the slowest output transition that a cell produces at its
max_capacitance. A transition past the last index makes STA extrapolate the delay and setup of the pin it
drives. The corner grids are fixed, so the load is limited instead, as in the kit's own libraries. Every
output pin carries max_transition equal to the last slew index, as every input pin does.

For each output pin the writer takes every rise_transition and fall_transition table of the arcs to that
pin, with the values, slews and loads as printed at 7 significant digits, because STA reads those. At each
load it forms the greatest transition over all slews, arcs and both edges, linear between loads. Each row's
own interpolant lies below that of the greatest transitions. OpenSTA holds tables, loads and limits in
single precision, so a lookup that lands exactly on the last slew index in exact arithmetic can come out
one unit of the last place above it and be flagged. The greatest transition at a load C is therefore given
a room, taken in the load interval from x_low to x_high that holds C::

    room = 2**-20 * (Y + S + D * (1 + (C + x_low + x_high) / (x_high - x_low)))

Here S is the last slew index, Y the largest transition of any row at x_low or x_high, and D the largest
change of any row across the interval. Each operand and step of the lookup is rounded to within 2**-24 of
its value, and a first-order count of those roundings at a slew index stays below 6 * 2**-24 times the sum
in brackets. The written max_capacitance is the largest 7-digit load up to which the greatest transition
plus its room stays within S, and at an inner load point both adjacent intervals must hold. Where that is
so up to the last load, the last load rounded down to 7 digits is written. The value is then lowered one
7-digit step at a time until a load of exactly that value, which OpenSTA holds in farads, does not read
above the limit, which it holds in library units. On the tables of the committed libraries the rule takes
5 to 9 ppm off max_capacitance where the slew index binds, and changes nothing where the last load binds. A
cell-corner whose greatest transition and its room already lie past the last index at the first load is not
written, and the run names the cell, corner, pin and transition.

``piqrit limits PATH ...`` checks every .lib file under the given files and folders, and ``make test`` runs
it on every committed tree (liberty/sky130, liberty/left_out and liberty/older) and on the sample in
build/liberty/sky130. For each output pin it computes the writer's bound at max_capacitance from every row
of the rise_transition and fall_transition tables on one load index, and the bound must lie within the
smaller of the last index_1 and the pin's max_transition. A load of exactly max_capacitance must also read
within the limit, and max_capacitance must not exceed the last index_2. No other slack is allowed. A
library also fails when it does not parse, when it lacks a readable capacitive_load_unit, when an output pin
lacks max_capacitance or max_transition, when an index or a values row is missing or is not a list of
numbers, or when its table template is not indexed by input transition and load. A given path that holds
no .lib file fails as well. The command prints one line per library and a verdict, and exits with status 0
only when every library passes.

tests/test_sta_limits.py runs OpenSTA (sta/max_limits.tcl) on one instance of the cell of every committed
library and of libraries written from fixed results. Every input is driven at the last slew index and every
output loaded with exactly its max_capacitance. The test fails on any max_slew or max_capacitance check
that report_check_types marks as violated, on any OpenSTA warning or error, and on any arc whose slew from
report_dcalc lies past max_transition. The arcs are looked up on their own because OpenSTA takes no slew
into its graph from a latch's D to Q arc. A load one part per million past the smallest load at which a
transition row reaches the last slew index must be flagged, by report_check_types or by the arc's own
report_dcalc, with the inputs driven at that row's slew. Each row is taken on its own, because a line
through the greatest value of each load column lies above every row between loads. In the sensor_sleep
library of dlxtp_1 at commit b5f28ea the first row to cross is the first slew's, whose D to Q
rise_transition at the last load is 1.5 ppm greater than the last slew's.

Between grid points
-------------------

STA reads every table linearly in each index between its grid points, so a table holds only as well as
that reading. ``piqrit between LIB ...`` runs every delay, transition, setup, hold and pulse-width table of
each library in ngspice at points between its grid points, with the benches and rules that wrote it, and
compares the bench's value with the table read bilinearly there, as OpenSTA reads it. The points are the
geometric midpoints of every interval of each index, the last ones included: every cell centre of the grid,
and every midpoint of one index at each grid value of the other, so a 7 by 7 table gets 120 points and a
pulse-width table one point per interval. For a setup, hold or pulse width the bench's value is the passing
end of its bisection, the value that the table would hold at that point. A point agrees when the table lies
within 5 % of the bench's value or 2 ps of it, whichever is larger, the specification's bound for points
that the fit never saw, for every table kind. Each output line gives the library value, the ngspice value,
the difference (optimistic where the table lies below the bench, pessimistic above), the limit and, for a
bisection, its resolution. The worst point of each table and a verdict follow, and the run folder's
between.json holds every point. A library that does not parse, whose index differs from the one that the
corner file gives the cell, or whose bench stops, fails, and a stopped job leaves its probe deck.

``make library`` ends with ``make between``, the check of every written library, and ``make test`` runs it
on the rebuilt sample at the cell centres alone (``make between-sample``, ``--centres``), which still hold
the midpoint of every interval of each index. Each kind of table has its own index at each corner
(corners/sky130.toml).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - index
     - points
   * - ``slew_ns``, ``load_pf``
     - the delay, transition and energy tables: the geometric index of the corner, and the geometric
       midpoint of every interval in which a table missed between its points (sensor_sleep 0.9799 ns,
       sensor_coldstart 2.652, 3.402, 7.179 and 52.6 ns and 2.116 and 5.534 fF, ss_n40C_1v28 1.05737 ns,
       ff_n40C_1v95 0.988 ns)
   * - ``constraint_slew_ns``
     - setup and hold, the same index on the enable and the data pin: the geometric slew index of the
       corner, and the midpoint of its last interval at sensor_sleep, sensor_burst, sensor_coldstart and
       ss_n40C_1v28, where storage_6t's hold missed there. At sensor_burst, sensor_coldstart,
       tt_025C_1v80, ss_n40C_1v28 and ff_n40C_1v95 it takes the midpoint of every interval of that index
       as well, and then the midpoint of each interval in which a table still missed: at sensor_burst
       every interval from 0.8939 ns up, where dlxtp_1's setup and hold bend, and then 2.052 ns, where its
       setup crosses zero; at tt_025C_1v80 0.3478 and 1.217 ns (dlxtp_1's setup and hold, tg_latch's
       setup); at ss_n40C_1v28 0.486247, 1.36989, 2.02009 and 2.61714 ns (tg_latch's setup and hold).
       At sensor_sleep it takes the midpoints 0.362, 0.9799 and 2.652 ns, where tg_latch's setup and hold
       and storage_6t's hold missed, and then 9.208 ns, where tg_latch's hold still missed. That gives 22
       points at sensor_burst, 19 at sensor_coldstart and ss_n40C_1v28, 15 at tt_025C_1v80, 13 at
       ff_n40C_1v95 and 12 at sensor_sleep
   * - ``pulse_slew_ns``
     - min_pulse_width: the geometric slew index of the corner and every midpoint of it, and the midpoint
       of each interval in which tg_latch's pulse width still missed: 0.1695 ns at sensor_burst, 0.764 ns
       at sensor_coldstart, and 0.06547 and 0.09941 ns at ff_n40C_1v95 and then 0.08955 ns between those

A cell's own load index (storage_6t's ``load_pf``) takes no midpoints, because no table on it missed.

A setup, hold or pulse-width table that misses at any point is left out of the written library with the
other tables of its kind, and stands in signoff/pending as ``piqrit:left_out:CELL/CORNER/KIND`` with its
measured error. ``LEAVE_OUT`` in the Makefile lists the same entries, and ``piqrit characterize
--leave-out`` neither runs nor writes them. One test holds the two lists equal, and another holds each
latch's written library to the setup and hold that they do not leave out. ``make left-out`` characterizes
those cell-corners whole into build/left_out and runs the check on them. Each bisection stops within a
quarter of the bound that judges it (section Constraint probes), so a table and the check differ by the
bend of the cell's constraint between grid points, and a quarter of the bound at most by their brackets.

Eight kinds stay left out, each for a reason that a run measured:

- dlxtp_1 at sensor_sleep. Its rows give the check on the present index: the setup misses by 12.0 times
  the bound and the hold by 4.7 times, most of it at the midpoints between GATE 1.612 and 7.179 ns, where
  the two bend. sensor_sleep is in the CI sample, so every constraint table written there is characterized
  again in every CI run (section CI budget). On the present index dlxtp_1's setup and hold there took 31.7
  core-minutes.
- dlxtp_1 at sensor_coldstart. Its rows give the check on the present index: the setup misses by 12.0
  times the bound and the hold by 9.3 times, most of it at the midpoints from GATE 4.364 to 11.81 ns. At
  D 0.03 ns the setup falls from 2804.0 ps at GATE 7.179 ns to 1616.3 ps at 8 ns, 712.3 ps at 9.208 ns
  and -992.9 ps at 11.81 ns, steepest just past 7.179 ns. dlxtp_1's setup and hold there took 163.9
  core-minutes to characterize on the present index.
- tg_latch at sensor_coldstart. Its setup misses by 2.2 times the bound where it turns: at D 0.03 ns it
  lies at 889.1, 890.1, 940.8 and 1238.0 ps for GATE 0.9799, 1.1, 1.257 and 1.612 ns. Its hold misses by
  18.5 times where it crosses zero, along a line across the table, and the limit falls to its 2 ps floor.
  At D 7.179 ns it runs -1057.8, -525.3, 51.9, 638.6 and 1365.7 ps for GATE 19.43, 22, 24.92, 28 and
  31.97 ns, 48.7 ps above the straight line between grid points at 24.92 ns. With 24.92 ns on the index,
  the straight lines through those values would still lie 13.2 and 12.6 ps from the bench at 22 and 28
  ns, more than 2 ps wherever the zero line crosses a midpoint.
- storage_6t at tt_025C_1v80 and ff_n40C_1v95. Their rows give the check on the present indices, 2.9
  and 2.1 times the bound. No index mends them, because that hold has a step in it. At WL 0.01 ns it
  goes from -22.3 to -10.6 ps between BL 0.014 and 0.0143 ns at tt_025C_1v80, and from -16.6 to -8.7 ps
  between BL 0.0175 and 0.01871 ns at ff_n40C_1v95. With WL still open, the unloaded Q rises just after
  the BL edge to about a tenth of VDD, and on the slower edge past ``HOLD_EXCURSION``, so the hold rule
  fails every probe until WL has begun to close.

The figures of dlxtp_1's and tg_latch's runs at sensor_coldstart come from the constraint bench of commit
fa6d3d0, and those of storage_6t's step from that of commit c931525, each run at those slews by a study
script that is not committed. The core-minutes of dlxtp_1 come from ``piqrit characterize`` of commit
fa6d3d0 on a machine that ran other simulations beside it. The specification allows one wider figure for
a class of arcs, at most twice the bound (10 % or 4 ps), where a run measures the reason. It is not taken:
the worst points of storage_6t's two rows lie 5.7 and 4.2 ps from the bench, past even that figure, and
the other rows further still.

The written libraries keep every delay and transition table and every pulse width. They keep the setup
and hold of dlxtp_1 at sensor_burst, tt_025C_1v80 and ff_n40C_1v95, those of tg_latch at every corner but
sensor_coldstart, storage_6t's setup at every corner and its hold at sensor_sleep, sensor_burst,
sensor_coldstart and ss_n40C_1v28. signoff/pending lists the rest: the setup and hold of dlxtp_1 at
sensor_sleep and sensor_coldstart and of tg_latch at sensor_coldstart, and storage_6t's hold at the two
other corners. dlxtp_1 at ss_n40C_1v28 goes to liberty/left_out whole (section Anchors against the kit), and
the check does not run it.

The table gives the points that the check ran on the tables that the libraries keep, and the largest
difference of each kind as a share of its limit (1 is the bound). The delay and transition columns come
from ``piqrit between`` on every library that ``make library``'s characterize command wrote from the tree
of commit 1a80c76; those tables are unchanged since. The setup, hold and pulse-width columns come from
``piqrit between`` on the libraries of the latches written from the tree of commit 03f9835 on the present
indices, at sensor_burst, sensor_coldstart and ss_n40C_1v28 on those written from the tree of commit
c931525, and at sensor_sleep on tg_latch's and storage_6t's written from the tree of commit fa6d3d0
(section Corners and their libraries). At those four corners a study script that is not committed dropped
the other tables from the check's reading, so their pulse-width figures are those of the tree of commit
03f9835, whose pulse tables are unchanged since. No point of a kept table missed.

.. list-table::
   :header-rows: 1

   * - corner
     - delay, points / largest share
     - transition
     - setup
     - hold
     - pulse width
   * - sensor_sleep
     - 3614 / 0.59
     - 3614 / 0.94
     - 2310 / 0.82
     - 2310 / 0.74
     - 60 / 0.47
   * - sensor_burst
     - 3120 / 0.66
     - 3120 / 0.85
     - 10920 / 0.89
     - 10920 / 0.98
     - 65 / 0.17
   * - sensor_coldstart
     - 7120 / 0.36
     - 7120 / 0.90
     - 4032 / 0.16
     - 4032 / 0.51
     - 85 / 0.52
   * - tt_025C_1v80
     - 3120 / 0.72
     - 3120 / 0.72
     - 4928 / 0.92
     - 2464 / 0.96
     - 60 / 0.45
   * - ss_n40C_1v28
     - 3058 / 0.43
     - 3058 / 0.84
     - 6048 / 0.62
     - 6048 / 0.97
     - 48 / 0.73
   * - ff_n40C_1v95
     - 3614 / 0.74
     - 3614 / 0.58
     - 3648 / 0.69
     - 1824 / 0.71
     - 75 / 0.60

tests/test_between.py runs the check on the ideal-switch energy_cell and on switch_latch, and compares its
delay and its setup and hold at centre points with the values worked out by hand. On energy_cell two
cell_fall points at the largest loads miss by a little more than their limit, because under the edge rule
the ideal pull-down switch can close up to a step early, and the test that asks for a pass is kept as an
expected failure.

A geometric midpoint is not always the worst point of its interval. Near a bend of the table, a point a
third of the way along an interval can miss by more than the midpoint, and the check does not run it.

Corners and their libraries
---------------------------

Every cell is characterized at the six corners of the locked limits file, on the indices of section Between
grid points. The shipped corners start from the index of the kit's own sky130_fd_sc_hd__dlxtp_1 tables at
that corner, and signoff compares an anchor entry at an added point with the kit's table read there. The
output max_capacitance follows from the rule of the section above. dlxtp_1 at ss_n40C_1v28 is written and
then moved to liberty/left_out by the Makefile, because its anchor misses the kit (section Anchors against
the kit).

The transients, ngspice steps (the sum of stop time over largest step of every transient), time points (as
ngspice counts them) and core-minutes below, each given in that order, come from runs on a machine that ran
other simulations beside them, so the core-minutes are longer than on an idle machine. clock_buffer comes
from the characterize command of ``make library`` run with ``--jobs 8`` from the tree of commit 1a80c76.
The four latches come from ``piqrit characterize`` with the entries of ``LEAVE_OUT``, from the tree of
commit 03f9835 with the present corner file, run with ``--jobs 8`` at sensor_sleep, ``--jobs 6`` at
ss_n40C_1v28 and ``--jobs 3`` at the other corners. The exceptions are tg_latch and storage_6t at
sensor_burst and ss_n40C_1v28, dlxtp_1 at sensor_burst and storage_6t at sensor_coldstart, whose
constraint index grew after that: they come from the tree of commit c931525 with the present corner file,
run with ``--jobs 6`` (``--jobs 2`` for tg_latch and storage_6t at sensor_burst), and tg_latch and
storage_6t at sensor_sleep from the tree of commit fa6d3d0 with the present corner file, run with ``--jobs
4``. The libraries of every cell-corner take 281 718 transients and 412.2 core-minutes, and the older-set
library of dlxtp_1 at ff_n40C_1v95, without constraint tables, another 220 transients and 3.0
core-minutes. The left-out tables are neither run nor counted. At
commit 7ed25cf, on the 3-point constraint index and a 7-point slew index (9 at sensor_coldstart), ``make
library JOBS=8`` ran 13 725 transients in 47.6 core-minutes and took 460 s on an idle machine.

.. list-table::
   :header-rows: 1

   * - corner
     - corner step (ps)
     - clock_buffer
     - tg_latch
     - keeper_latch
     - storage_6t
     - dlxtp_1
   * - sensor_sleep
     - 4
     - 75 / 0.04 / 0.06 / 0.3
     - 9618 / 4.44 / 6.59 / 18.1
     - 781 / 0.53 / 0.76 / 1.6
     - 9844 / 2.81 / 4.53 / 9.0
     - 586 / 0.55 / 0.91 / 2.5
   * - sensor_burst
     - 2
     - 69 / 0.04 / 0.06 / 0.3
     - 29976 / 11.98 / 18.44 / 36.5
     - 729 / 0.43 / 0.67 / 2.1
     - 30019 / 6.07 / 11.31 / 17.3
     - 33299 / 16.03 / 25.42 / 74.4
   * - sensor_coldstart
     - 4
     - 157 / 0.16 / 0.20 / 0.3
     - 1028 / 1.73 / 2.25 / 4.6
     - 1318 / 2.00 / 2.42 / 3.6
     - 24524 / 23.06 / 27.37 / 31.5
     - 976 / 2.03 / 2.64 / 7.0
   * - tt_025C_1v80
     - 1
     - 73 / 0.03 / 0.05 / 0.3
     - 13719 / 3.06 / 6.79 / 18.0
     - 638 / 0.21 / 0.44 / 1.1
     - 8675 / 0.92 / 2.89 / 4.8
     - 14132 / 3.68 / 8.79 / 24.1
   * - ss_n40C_1v28
     - 2
     - 82 / 0.05 / 0.07 / 0.3
     - 24000 / 9.71 / 15.68 / 38.9
     - 805 / 0.51 / 0.78 / 1.5
     - 24172 / 6.18 / 10.68 / 19.2
     - 23496 / 14.65 / 21.59 / 43.9
   * - ff_n40C_1v95
     - 0.5
     - 79 / 0.03 / 0.05 / 0.2
     - 10475 / 2.43 / 5.40 / 15.3
     - 740 / 0.23 / 0.50 / 1.9
     - 6840 / 0.67 / 2.35 / 5.9
     - 10793 / 2.81 / 6.97 / 27.7

The max_capacitance in pF of each output, from the same runs, is below. keeper_latch's Q and Q_N share one
value at every corner, because the cell is symmetric. storage_6t's Q and Q_N keep ``SENSE_LOAD_PF``, the
last load of the cell's own index, at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - clock_buffer X
     - tg_latch Q
     - keeper_latch Q and Q_N
     - storage_6t Q and Q_N
     - dlxtp_1 Q
   * - sensor_sleep
     - 0.1602
     - 0.1602
     - 0.1602
     - 0.01
     - 0.09601327
   * - sensor_burst
     - 0.1602
     - 0.1602
     - 0.1602
     - 0.01
     - 0.1602
   * - sensor_coldstart
     - 0.1602
     - 0.1602
     - 0.1602
     - 0.01
     - 0.1602
   * - tt_025C_1v80
     - 0.1602
     - 0.1602
     - 0.1602
     - 0.01
     - 0.1413798
   * - ss_n40C_1v28
     - 0.09079979
     - 0.09079979
     - 0.09079979
     - 0.01
     - left out
   * - ff_n40C_1v95
     - 0.2133279
     - 0.2023892
     - 0.2026087
     - 0.01
     - 0.1577663

clock_buffer X keeps the last load of the index as its max_capacitance at every corner. At
sensor_coldstart the rise transition of dlxtp_1 Q reaches 71.4 ns at 0.1602 pF. The corner's slew index
therefore carries two points past the geometric seven at the same ratio, to 86.55 ns, and Q keeps the last
load there as well. On the 7-slew grid that ended at 11.81 ns, Q was limited to 25 fF. With the midpoints
of section Between grid points its delay and energy tables are 13 by 9 (templates delay_13x9 and
energy_13x9) and its pulse widths 18 points long. The corner's setup and hold tables are 19 by 19, and
dlxtp_1's own are left out there (section Between grid points).

Anchors against the kit
-----------------------

Every written library is characterized on the combined model set, which signoff re-simulates. The kit's
shipped tables were not all made with that set, so each anchor is held to the kit at each shipped corner
by the median absolute error of its own delay and transition entries. signoff's median pools every anchor
of a corner and could hide one anchor's miss behind the others.

.. list-table::
   :header-rows: 1

   * - shipped corner
     - each anchor's written library against the kit
     - the same anchor on the older model set (libs.tech/ngspice)
   * - tt_025C_1v80
     - ``KIT_LINE_PCT``
     -
   * - ff_n40C_1v95
     - ``FF_WIDENED_PCT``
     - ``KIT_LINE_PCT``
   * - ss_n40C_1v28
     - ``KIT_LINE_PCT``
     -

The bounds are constants of piqrit/anchors.py. ``KIT_LINE_PCT`` is the specification's line for extracted
netlists. ``FF_WIDENED_PCT`` is one widened figure for the class of the anchors' delay and transition
tables at ff_n40C_1v95, twice the line at most. Its measured reason is the older set's median there: the
kit's ff tables follow the older set, which the locked limits file records by declaring the corner unlike
the kit.

That declaration leaves nothing for a reference check to compare at ff_n40C_1v95 in any configuration that
includes the locked file, so the comparisons are made in two configurations of the project's own. Both
declare the three shipped corners with the locked process, supply, temperature and parameters, without
including the file, and a test holds the values equal.

.. list-table::
   :header-rows: 1

   * - configuration
     - libraries read
     - signoff run
   * - signoff/piqrit_sky130_kit.toml
     - the anchors' written libraries at the three shipped corners, and the libraries of anchors left out
       there (liberty/left_out)
     - ``--only reference``
   * - signoff/piqrit_sky130_older.toml
     - the anchors' older-set libraries at ff_n40C_1v95 (liberty/older), with ``[[rebuilt]]`` for
       dlxtp_1's
     - ``--only reference,rebuilt``

signoff's own verdict on the first run is a fail by measurement wherever an anchor lies past signoff's
10 % (ff_n40C_1v95, and every anchor left out), so ``make kit`` lets its exit status 1 through and leaves
the decision to ``piqrit anchors``. The check reads both runs' report.json and reference CSVs. It fails on
a reference item that is neither a measured pass nor a fail of a corner's median, on a corner with no
item, on a failed rebuilt check, on a missing or garbled CSV, on an anchor with no entry, and when the
pooled median computed from a CSV differs from signoff's figure by more than ``FIGURE_SLACK_PCT``. It then
takes each anchor's median and fails when a written anchor lies past its bound. An anchor that misses is
left out of the written library at that corner (``LEFT_OUT`` in the Makefile moves it to liberty/left_out)
and must stand in signoff/pending as ``piqrit_sky130:liberty:CELL/CORNER/present`` with its measured
median. The corner stays in the main configuration for every other cell. A left-out anchor that meets
every bound fails the check as well, so that it is written back.

The older-set libraries are written by ``make library`` with the others into liberty/older, which no
pattern of the main configuration reaches. ``make older`` rebuilds dlxtp_1's into build/older for the
rebuilt check. signoff re-simulates only the combined set, so ``piqrit replay`` runs one point of every
delay and transition table of every committed older-set library in ngspice on the older set and fails
when a value lies further than 5 % or 2 ps from it.

The kit's ss_n40C_1v28 tables match neither model set. The kit's whole ss_n40C family drifts from both
sets as the supply falls, led by rise_transition, which the study The kit's drift across its ss_n40C
corners measures. It explains a missed figure and is never a gate.

The medians below come from ``make kit`` on the libraries of commit 1a80c76, except the older set's at
ss_n40C_1v28, which comes from the drift study (``make drift``, libraries characterized from the tree of
commit ecfb6d0, whose ss_n40C indices the drift corners still have). The slew midpoints added at
ff_n40C_1v95 and ss_n40C_1v28 moved them from 17.87 and 5.44 % and from 10.85 % at commit ecfb6d0.

.. list-table::
   :header-rows: 1

   * - shipped corner
     - dlxtp_1, combined set (%)
     - dlxtp_1, older set (%)
     - outcome
   * - tt_025C_1v80
     - 6.31
     - not run
     - written
   * - ff_n40C_1v95
     - 18.35
     - 5.70
     - written, within the widened figure
   * - ss_n40C_1v28
     - 10.81
     - 17.57
     - left out, listed in signoff/pending

reports/kit_error_CORNER.md gives the histograms, medians and 90th percentiles of each shipped corner, from
the reference CSVs of the same runs (``make report``).

Run folder
----------

Every run of ``piqrit characterize`` makes a run folder of its own under build/runs (or ``--runs``), named
by its start time and a unique suffix, so runs started together never share a file. The run folder
holds one job folder for each table, RUN/CELL/CORNER/TABLE.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - file
     - contents
   * - .spiceinit
     - the set commands of the PDK's libs.tech/ngspice/spinit, which ngspice reads before the deck
   * - deck.sp
     - the cell, its sources and loads, the model section and the temperature, as ngspice loads them
   * - commands.cir
     - every command sent to ngspice, in order
   * - ngspice.log
     - ngspice's answer to those commands
   * - wave.txt
     - the waveforms of the last transient
   * - result.json
     - the job's tables, written when the job succeeds
   * - probe.sp
     - written when the job stops: deck.sp with the stopping probe's ``alter`` and ``tran`` commands in a
       control block
   * - probe_wave.txt
     - written by ngspice when probe.sp is replayed

A job that stops names its job folder in the error. The stopping probe is replayed there with
``ngspice probe.sp`` alone, which reads the folder's .spiceinit as the job's ngspice did. It writes probe_wave.txt with the same columns as wave.txt and, in a
terminal, leaves the ngspice prompt open for ``plot``.

Each cell-corner library is written to a hidden temporary file in its corner folder and renamed over the
earlier library once every job of that cell and corner has succeeded. The new file keeps the mode of the
library it replaces, and a first library takes the mode that the umask gives. A cell-corner with a stopped
job keeps its earlier library, the run writes every other one, exits with status 1 and lists what stopped.
The ``--out`` tree is checked before anything is simulated: each corner folder is made and written to
once, and a library path that is not a plain file stops the run.

A run holds an advisory lock (flock) on OUT/.piqrit-lock from before it checks ``--out`` until it ends.
The lock file records the pid, start time, command and run folder of its holder, and a second run on the
same ``--out`` stops at once with that record in its message. The kernel drops the lock when the holder
ends, even by SIGKILL, and the file stays for the next run. While it holds the lock, a run removes the
temporary files (.NAME-XXXXXXXX.tmp) that a killed run left in OUT and in the corner folders it writes,
and prints their names. .gitignore covers the lock file and such leftovers.

The run summary, OUT/run_summary.json, is written at the end of every run that reached its run folder,
including one stopped early.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - contents
   * - run_folder
     - the run's own folder under ``--runs``
   * - cause
     - null after a complete run, otherwise what stopped it early
   * - written
     - each written library with its transients, ngspice steps, time points, core-seconds and undecided
       probes
   * - stopped
     - the errors of each cell-corner with a failed job or a library that could not be written, and the
       tables it left unfinished
   * - not_finished
     - the tables left unfinished by each other cell-corner of a run stopped early

SIGINT, SIGTERM and SIGHUP cancel the queued jobs, end the running jobs with their ngspice processes and
make ``piqrit characterize`` exit with 128 plus the signal number. The message counts the running jobs
that were ended and every job not started, of both phases (the leakage tables first, then the others).
A SIGHUP that is ignored when the run starts, as under nohup, stays ignored. A library that cannot be
written, on a full file system for example, and a closed output stream stop the run in the same way with
status 1, and the message names the library and its cell-corner. Libraries that were complete before the
stop stay written. Each job runs in a process group of its own and asks the kernel to end it when its
parent dies (PR_SET_PDEATHSIG), as does each ngspice process, so even a killed ``piqrit`` leaves no job
and no ngspice behind.

Because the jobs are outside the terminal's foreground group, Ctrl-Z (SIGTSTP) reaches ``piqrit`` alone.
It then sends SIGSTOP to every running job's process group and stops itself, and when ``fg`` or ``bg``
continues it, it continues those groups. SIGTTOU, which a progress line written from the background under
``stty tostop`` raises, is handled the same way.

Corner files and cell descriptions are checked when they are read, before any job starts. Every number
in a corner file must be finite and of a numeric type, and VDD positive. A cell description must list
its ports in the order of the netlist's ``.subckt`` line, name only existing input pins on an arc's side
and at least one leakage state, and every state must set each input. A latch must name its storage pair,
two different internal nodes of its subcircuit in the netlist.

CI budget
---------

The CI sample is every cell at sensor_sleep, without the constraint kinds of ``LEAVE_OUT``.
``[[rebuilt]]`` of the main configuration names exactly those five files, the sensor_sleep folder as a
whole. clock_buffer and dlxtp_1 at tt_025C_1v80 left the sample when tg_latch's setup and hold and
storage_6t's hold were written at sensor_sleep on its 12-point index, the first to give way as the design
asks; at commit af65ee4 their rebuild took 743 s of a run of 2388 s. The older configuration's
``[[rebuilt]]`` names dlxtp_1's older-set library at ff_n40C_1v95, which CI rebuilds as well. ``make
between-sample`` runs every table of the rebuilt sample at its cell centres. The figures below come from
``bash .ci/run`` on a clean clone of commit 8ca02eb with an empty HOME, limited to two cores with
``taskset -c 0,1`` on a machine that ran other simulations on its other cores, and are read from the
seconds that .ci/run prints on every line. The whole run took 2283 s of the 60 minutes allowed. The
sample's five cell-corners ran 20 904 transients, 19 462 of them tg_latch's and storage_6t's, and the
check between grid points ran 3696 points.

.. list-table::
   :header-rows: 1

   * - CI step
     - time on 2 cores (s)
   * - system packages, tool check, Python set-up and extraction
     - 49
   * - unit tests (1263 passed, 9 expected failures)
     - 879
   * - sample rebuild of every cell at sensor_sleep
     - 701
   * - ``piqrit limits`` and ``signoff run`` of the main configuration, whole, at six corners
     - 32
   * - dlxtp_1 at ff_n40C_1v95 on the older model set, without constraint tables
     - 95
   * - reference runs of both kit configurations and ``piqrit anchors``
     - 8
   * - ``piqrit replay`` of the older-set library
     - 20
   * - ``piqrit between --centres`` of the rebuilt sample
     - 498
   * - pending list
     - under 1

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - transients
     - steps (M)
     - time points (M)
     - core-minutes
   * - clock_buffer
     - sensor_sleep
     - 75
     - 0.04
     - 0.06
     - 0.2
   * - tg_latch
     - sensor_sleep
     - 9618
     - 4.44
     - 6.59
     - 13.2
   * - keeper_latch
     - sensor_sleep
     - 781
     - 0.53
     - 0.76
     - 1.5
   * - storage_6t
     - sensor_sleep
     - 9844
     - 2.81
     - 4.53
     - 5.6
   * - sky130_fd_sc_hd__dlxtp_1
     - sensor_sleep
     - 586
     - 0.55
     - 0.91
     - 2.4

In that run ``piqrit anchors`` gave dlxtp_1 6.31 % at tt_025C_1v80 and 18.35 % at ff_n40C_1v95 on the
combined set, 5.70 % at ff_n40C_1v95 on the older set, and 10.81 % at ss_n40C_1v28, where the anchor is
left out. ``piqrit replay`` found the 8 table points of the older-set library within 5 % or 2 ps.
