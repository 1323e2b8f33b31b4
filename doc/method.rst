Characterisation method
=======================

Decks and runs
--------------

Every deck is expanded from a template in ``decks/``; a parameter that is
not given, or one the template does not have, stops the build. Models enter
as the ``.param`` and ``.include`` lines of the corner's section of
``libs.tech/combined/sky130.lib.spice``, written once to
``build/models/SECTION.spice``, which loads in about 0.3 s against about 6 s
through ``.lib``. A run is one ngspice process with one thread in its own
folder under ``build/runs/``, and the pool runs ``nproc`` of them, or
``-jobs N``. Each process measures a whole table in a ``.control`` loop, so
the model load is paid once a table.

A finished run is cached under ``build/cache/`` by the SHA-256 of the deck,
of the model section, of ``ngspice --version`` and of the log parser (the
arguments and body of ``dicorel::measure::parse`` with its chatter and
warning lists as they stand), so a parser change reads no stored result
(run-1.7). Before the deck is
hashed, each include path in it is replaced by the hash of the file it
names, whose own include paths are replaced the same way, so the key holds
content and no path: a copy of the project and its build folder, such as
the one a ``[[fault]]`` build runs in, finds every run in the copied cache.
A failed run is never cached, and an entry is written under a temporary
name and renamed.

The log parser reads the whole log. A line must be a result
(``name = value``), listed ngspice chatter or a listed warning. Any other
line, a measure that printed ``failed``, a missing expected name, a value
that is not a finite number or a log that ends before the control section
stops the run with the log's line number.

Tables
------

- The input is a straight ramp whose full swing takes slew / 0.6, which is
  the kit's driver waveform and its 20 to 80% thresholds. The build stops if
  the waveform is not a straight ramp, or if the rise or the fall slew
  thresholds give another share than the waveform.
- Table axes are read from each table's ``lu_table_template``. A template
  that lists its two variables the other way round gives the table
  transposed, and an unknown variable stops the build.
- CLK to Q: edge 1 stores a low, edge 2 launches Q rise and edge 3 Q fall,
  measured at the header's thresholds. The largest time step is
  1 ps + 2 ps/fF of load, at most 10 ps.
- Setup and hold: one search per table point on the offset of D against
  CLK, taken between the input thresholds. Q starts at the level the edge
  must move it from. Setup moves D to the new level before the edge, hold
  moves D back after it. A point passes when Q settles within 10% of the
  rail at the new level and its clock to Q delay is at most 1.1 times the
  delay at the reference offset, the largest of the point's range. Q is
  loaded by the first load index of the kit's CLK to Q table, 0.5 fF at
  both corners, in the nominal searches and in every Monte Carlo search.
- Every search tries offsets on a lattice of whole picoseconds counted from
  zero and writes the passing end of a bracket one step wide. The range of
  a point is ±((clock ramp + data ramp)/2 + 1 ns), rounded up to a whole ps
  (the kit's driver waveform gives a 20 to 80% share of 0.59999998, so the
  hot reference range is ±1426 ps), and its edges, stop time
  and time step follow from its two slews alone, never from the bracket.
  Schedules are computed once in ``characterise.tcl`` and reach the deck as
  vectors, kept to whole ps because ngspice prints a vector to six digits.
- A full search (``make lib``) tests the low end of the range and halves
  at most ceil(log2(W / 1 ps)) times for a range of width W. A search that
  starts from a committed value (``make``) confirms it with two transients,
  the value passing and the step below failing, besides the reference run.
  If that fails it widens 16, 128, 1024 and 8192 ps away, then to the range
  end, and halves from there. A search that does not close fails the build.
- A table written as the larger of two side vectors (SCE, DE) is confirmed
  in both vectors at once. Each vector runs the reference, the committed
  value and the step below it and stops there (mode 3 of
  ``decks/timing.sp``). The point confirms when both vectors pass at the
  committed value and at least one fails one step below, which is the
  larger of two searches closing there. Where that fails, both vectors are
  searched from the committed value at that point alone in a second round
  of runs. Pulse widths are confirmed the same way, over their two Q
  directions (one for a clear pin), and a table with a row that does not
  confirm is searched again in full.
- A short search (Monte Carlo samples) starts from the committed value too,
  with the committed late sigma of its point as the probe step, rounded to
  a whole ps. It is described under Monte Carlo below.
- Delay points and searches of a cell run in one template,
  ``decks/timing.sp``, with one instance of the cell. Its clock has three
  rising edges and its data source two changes, every time a parameter set
  from the entry's schedule before each transient. A delay point uses all
  three clock edges (CLK to Q above). A search puts the third edge past the
  stop time, so the circuit it simulates is the one a search deck of its
  own would hold. ``make`` wrote ``build/lib`` byte for byte equal to the
  committed ``lib/`` past its first line when the grid and search decks
  moved to this template.
- Minimum pulse width: the same rule on a high (``rise_constraint``) or low
  (``fall_constraint``) clock pulse that ends in edge 2, for both Q
  directions, the wider written. Widths run on the same lattice from the
  shortest pulse longer than the clock ramp to 1 ns past it. The shortest
  is tried first, and when it passes it is written, with the step below it
  taken as the failing end without a run, because a pulse no longer than
  the ramp does not reach the rail. At slews of 0.5 ns and above the
  written width is therefore the ramp time rounded up to the next ps, as in
  the kit's tables. Q rising is timed at ``output_threshold_pct_rise`` and
  Q falling at ``output_threshold_pct_fall``.
- Pin capacitance: the pin gets a 100 ps rising ramp and, 2 ns later, a
  100 ps falling ramp, with the other input low. Each edge's charge is taken
  over its own ramp, from its start to its end, and divided by VDD to give
  ``rise_capacitance`` and ``fall_capacitance``. ``capacitance`` is their
  mean. Charge that the inner nodes draw through the pin after the ramp is
  not counted, which is why the two edges differ. Over the ramp and 2 ns of
  settling they were equal to 0.01%, because a pin returns on the fall all
  the charge it took on the rise.
- Leakage: each state of the kit's ``leakage_power`` list, in file order,
  is stored by a clock edge in a 10 ns transient. We then take the DC
  operating point with the inputs at the state's levels, with a
  ``.nodeset`` on every inner node of the cell at its voltage at the end of
  that transient, and read the VPWR current times VDD. Q must lie within
  10% of VDD of the state's level at every reading. The operating point is
  solved at gmin 1e-15 and 1e-16 and, until two neighbouring readings agree
  within 5%, a decade lower each time down to 1e-19. The lower gmin's
  reading of the first agreeing pair is written. A state that never
  settles is left out of the written library and listed in
  ``signoff/pending`` as ``leakage:CORNER/CELL/WHEN`` with its readings,
  which ``make lib`` writes and ``make`` checks (dicorel-922). Every flop
  state settles at 1e-15 and 1e-16. Below 1e-16 the cold operating points
  of dfxtp_1 do not converge from their seeds and land in the other latch
  state, which is why the list starts above the decks' own gmin. The seeds are needed because the
  operating point may otherwise settle either latch in either state, and a
  seed on Q alone does not reach the latches behind the output inverter.
  The operating point is the settled value, which a transient reaches only
  slowly. A 1 ms trapezoidal transient read state ``!CLK&!D&Q`` 17% high at
  the hot corner, and its answer moved with the time step. A 10 ms gear
  transient agrees with the operating point to within 1% in that state.
- Function, pins, ``ff`` group, supply pins and area come from the kit's
  Verilog model and LEF. An output's function is built through the model's
  internal nets from its gate primitives (buf, not, and, nand, or, nor,
  xor, xnor) and the flip-flop state, so nand2_1 reads ``!(B&A)``. A net
  driven twice, an undriven or looping net and a gate short of inputs stop
  the build with the model's line.

Flip-flops with a clear pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~

dfrtp_4's ``ff`` group has ``clear : "!RESET_B"``, read from the kit's
``udp_dff$PR`` primitive and the inverter in front of it. Every deck of the
cell ties the inputs it does not drive: RESET_B high in the CLK to Q, setup,
hold, clock pulse width and CLK and D capacitance decks, and D high in the
decks that drive RESET_B, so that the clocked value (1) differs from the
cleared one (0).

.. list-table::
   :header-rows: 1

   * - table
     - RESET_B
     - pass rule
   * - ``clear`` (RESET_B to Q)
     - Q high since edge 1; falls a quarter period after edge 2 (CLK
       high), and in a twin run a quarter period after CLK falls, with no
       edge 3 (CLK low)
     - ``cell_fall`` and ``fall_transition`` at the header's thresholds,
       each the greater of the two runs
   * - ``recovery_rising``
     - low from the start, rises before the measured clock edge
     - Q takes the clocked high and its clock to Q delay is at most 1.1
       times the delay at the reference offset, as for setup
   * - ``removal_rising``
     - low from the start, rises after the measured clock edge
     - Q stays within 10% of VDD of low from the data start to the end of
       the run; there is no delay, so the search brackets and halves and
       never guesses from growth
   * - ``min_pulse_width`` of RESET_B
     - a low pulse after edge 1 stored a high
     - Q falls and stays low, its RESET_B to Q delay at most 1.1 times that
       of the longest pulse; the shortest full-swing pulse is tried first
       as for the clock

The clear arc carries no ``when``, so STA applies it at either clock
level. With CLK low, Q falls slower below about 60% of VDD at slow RESET_B
ramps: at hot, RESET_B 1.5 ns and 5.26 fF, fall_transition is 99.7 ps
with CLK low against 60.0 ps in the table made with CLK high only
(tests/reset.test reset-2.4). Each point of the table and of every Monte
Carlo sample is therefore the greater of the two runs, table by table.

The recovery and removal searches start from the operating point in clear
with the clock low: their deck has no clock pulse before the measured edge,
which is the first. A pulse under clear leaves charge on inner stack nodes
of the cell (``a_639_47`` and ``a_805_47`` near 1.06 V, where the operating
point holds them at 0 V), and that moved the hot removal at CLK 500 ps from
328 ps to between 360 and 400 ps. signoff's check starts from the operating
point too.

A deck may hold entries that drive different inputs, such as a CLK to Q
point (D driven, RESET_B high, a clock pulse first) and a recovery search
(RESET_B driven, D high, no pulse). Every driven input then gets a source
that follows the data levels in its own entries and holds its side level
in the others, and the height of the first clock pulse and the count of
the measured clock edge are set by entry. Such a deck gives the same
figures as a deck of each entry's own.

The clear points and the removal rule are blocks of ``decks/timing.sp``
(``timing_clear.sp`` and ``timing_still.sp``) that expand to nothing for a
cell without a clear pin, so dfxtp_1's decks and fingerprint are unchanged.
dfrtp_4's delay points take periods and stop times on a whole ns
(``schedule_grains`` in ``config.tcl``): at its slowest point ngspice 45
stops with "Timestep too small" at a hot stop anywhere from 119.0 to
119.5 ns and runs at 120 ns and later, and the cold period on a whole ps
gives edge times of more digits than ``alterparam`` passes.

dfrtp_4 is written at hot only. At cold its delay and slew tables sit 13.4%
from the kit's at the median, over the 10% bound, so ``left_out`` in
``config.tcl`` keeps it out of the cold library, and it stands in
``signoff/pending`` with that figure.

Scan and enable flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell view reads the kit's ``udp_mux_2to1`` as ``(A0&!S)|(A1&S)``, so
sdfxtp_1's next state is ``((D&!SCE)|(SCD&SCE))`` and edfxtp_1's, whose mux
feeds the state back, ``((IQ&!DE)|(D&DE))``. The data pin is the first
input of the next state that passes whatever the state (D in both).

Every deck ties the inputs it does not drive at levels taken from the next
state. For a searched pin these are the first levels, counting up from all
low, under which the next state follows the pin, or its inverse, whatever
the state. Where both senses exist each is searched in a job of its own,
and the written table takes the larger value at each point, because a
limit must hold for storing either level.

.. list-table:: Side levels of the constraint searches
   :header-rows: 1

   * - cell
     - searched pin
     - side levels
     - Q follows
   * - sdfxtp_1
     - D
     - SCE low, SCD low
     - D
   * - sdfxtp_1
     - SCD
     - SCE high, D low
     - SCD
   * - sdfxtp_1
     - SCE
     - D low, SCD high; and D high, SCD low
     - SCE; its inverse
   * - edfxtp_1
     - D
     - DE high
     - D
   * - edfxtp_1
     - DE
     - stored low, D high; and stored high, D low
     - DE; its inverse

No level of D lets DE pass whatever the state. A DE search loads the stored
level at the first clock edge with DE high and D at that level, and D moves
to the other level after DE's first ramp. DE then decides at the measured
edge whether Q takes D:

.. list-table:: DE searches
   :header-rows: 1

   * - table
     - DE at the first edge, then
     - pass rule
   * - setup, DE rising
     - high, falls, rises before the edge
     - Q takes D, clock to Q push-out at most 10%
   * - setup, DE falling
     - high, falls before the edge
     - Q stays within 10% of VDD of the stored level
   * - hold, DE rising
     - high, falls, rises after the edge
     - Q stays within 10% of VDD of the stored level
   * - hold, DE falling
     - high, falls after the edge
     - Q takes D, clock to Q push-out at most 10%

Leakage states store Q through D at a clock edge. Scan and enable pins
pass D while Q is stored and move to the state's levels together with D;
a clear pin holds the state's level throughout. edfxtp_1's delay points
take the whole ns schedule of dfrtp_4, because ngspice 45 stopped its
slowest hot point with "Timestep too small" at the 63.26 ns stop.

Combinational cells
~~~~~~~~~~~~~~~~~~~

nand2_1 is characterised by the same chain with decks of its own.

- Each input that an output follows is one arc. The side inputs are held at
  the first levels that make the output follow it (B high for A to Y of
  nand2_1), and the sense comes from the function at those levels. An arc
  that is not unate stops the build, because only unate arcs are
  characterised so far.
- One deck an arc (``decks/combinational.sp``) runs the kit's grid of that
  arc. The input ramps up at one period and down at two, with the period,
  stop time and time step of the CLK to Q schedule, and the output is
  timed at the header's thresholds from the input edge that moves it
  (a fall from the input rise on a negative-unate arc).
- The largest step of each transient is the point's time step, but at
  least 5 ps. With 2 ps, ngspice stopped with "Timestep too small" at
  the foot of the falling ramp of a 1.5 ns input after its long flat
  stretch (A to Y at the hot corner, 0.5 fF). A first version that allowed
  ten time steps wrote slews 15 to 38% high at small loads, which signoff's
  arcs check found, and put nand2_1 13.1% from the kit's tables at the hot
  corner. At the 23 ps slew and 3.51 fF point the fall slew is 45.39 ps with
  1 ps steps and 45.52 ps with 5 ps.
- Pin capacitance is taken as for the flip-flop, with the side inputs at
  the arc's levels.
- Leakage is one DC operating point per state of the kit's list, the inputs
  at the state's levels, with every output checked against its function at
  every reading, stepped over gmin as for the flip-flop. Every hot state
  settles at 1e-15 and 1e-16. At the cold corner three states leak less
  than gmin 1e-16 draws, and their readings fall to whole multiples of
  6.9e-18 A, the supply current's resolution in double precision:

  .. list-table:: nand2_1 leakage at the cold corner (pW)
     :header-rows: 1

     * - state
       - 1e-15
       - 1e-16
       - 1e-17
       - 1e-18
       - 1e-19
       - written
     * - !A&B
       - 0.00272
       - 0.000477
       - 0.000144
       - 0.000144
       -
       - 0.000144 at 1e-18
     * - !A&!B
       - 0.00271
       - 0.000389
       - 0.0000777
       - 0.0000666
       - 0.0000555
       - left out, never settled
     * - A&!B
       - 0.00665
       - 0.000833
       - 0.000167
       - 0.000122
       - 0.000122
       - 0.000122 at 1e-19
     * - A&B
       - 0.795
       - 0.791
       -
       -
       -
       - 0.791 at 1e-16

  We stop at 1e-19 because there gmin's own current per node is far below
  that resolution, so lower decades compare roundoff with roundoff.
  signoff's reference stops at gmin 1e-15, where it reads A&!B at
  0.00655 pW, so that state stands in ``signoff/pending`` as a tool row.
  Test comb-4.5 stands in for it. It compares the written A&!B value with a
  separate operating-point deck a decade of gmin below the one it was taken
  at (within 5%), shows that gmin 1e-15 raises it more than five times, and
  checks that A and B low is left out with readings that equal the
  separate deck's at every gmin.

``make lib CELLS=sky130_fd_sc_hd__nand2_1`` put nand2_1 into ``lib/`` at
both corners with 10 runs simulated and 35 s of ngspice, every other run
taken from the cache of dfxtp_1's by-name build.

Test design
-----------

The test design is ``c17_top`` in ``tests/cases/c17/``. It places the
ISCAS-85 c17 benchmark between launch and capture registers, so that every
sequential cell of the plan sits on a timed path. c17 is written as six
behavioural NANDs in ``c17.v`` and mapped by Yosys (``abc -g NAND`` and a
one-module techmap of ``$_NAND_``) onto exactly six
sky130_fd_sc_hd__nand2_1, which keeps the benchmark's structure gate by
gate. ``map_c17.sh`` runs ``map_c17.ys``, flattens the mapped c17 into the
hand-written ``c17_top.v`` and writes ``c17_top_mapped.v``. The committed
netlist must equal what the script writes, and a test runs it again to
check that.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - D or data pins
     - clock
     - output
   * - ``u_n1``, ``u_n3``, ``u_n7``
     - dfxtp_1
     - ``in1``, ``in3``, ``in7``
     - ``clk``
     - N1, N3, N7
   * - ``u_n2``, ``u_n6``
     - dfrtp_4
     - ``in2``, ``in6``, RESET_B from ``rst_n``
     - ``clk``
     - N2, N6
   * - ``g10`` to ``g23``
     - nand2_1
     - c17
     -
     - N10, N11, N16, N19, N22, N23
   * - ``u_clock_inverter``
     - clkinv_1
     -
     - ``clk``
     - ``clk_n``
   * - ``u_latch``
     - dlxtp_1
     - N23
     - GATE from ``clk_n``
     - ``latch_q``
   * - ``u_clock_gate``
     - dlclkp_2
     - GATE from ``clock_enable``
     - ``clk``
     - ``gclk``
   * - ``u_n22``
     - sdfxtp_1
     - N22, SCD from ``scan_in``, SCE from ``scan_enable``
     - ``gclk``
     - ``q22``
   * - ``u_latch_capture``
     - edfxtp_1
     - ``latch_q``, DE from ``data_enable``
     - ``clk``
     - ``q23``
   * - ``u_direct_launch``
     - dfxtp_1
     - ``direct_in``
     - ``clk``
     - ``direct_launch_q``
   * - ``u_direct_latch``
     - dlxtp_1
     - ``direct_launch_q``
     - GATE from ``clk_n``
     - ``direct_latch_q``
   * - ``u_direct_capture``
     - sdfxtp_1
     - ``direct_latch_q``, SCD and SCE as ``u_n22``
     - ``gclk``
     - ``direct_q``

The latches are open while ``clk`` is low, so their paths start at the
falling clock edge. The direct path runs from ``u_direct_launch`` through
``u_direct_latch`` to ``u_direct_capture`` without any c17 gate.

Constraints
~~~~~~~~~~~

``c17_top.sdc`` has one clock ``clk`` of 5 ns, propagated. Its ramp comes
from ``set_input_transition 0.1`` on the clock port, because
``set_clock_transition`` acts on ideal clocks only. Every other input has an
input delay of 1.0 ns and a transition of 0.1 ns, and every output an output
delay of 1.0 ns and ``set_load 0.005`` (pF). No endpoint may be
unconstrained. We run ``check_setup -verbose``, whose warnings fail the run,
and ``report_checks -unconstrained`` on each endpoint alone. A single
``report_checks -unconstrained`` over the whole design leaves out the
unconstrained group whenever other endpoints are constrained (OpenSTA
3.1.0), and a test keeps this reproduced.

Parasitics
~~~~~~~~~~

We write the SPEF ourselves from the linked design, one ``*D_NET`` per net,
in PF, OHM and NS. The wire capacitance of a net is 1 fF plus 0.5 fF for
each load pin, where an output port counts as a load. It is written as
``*CAP`` on the driver pin, or on the port for a net driven by an input
port, and a 0.001 ohm ``*RES`` runs from the driver to every load pin. Both
choices avoid losses in OpenSTA. A capacitance on a bare net name is
dropped with warning 1656, and a net with a load pin that no resistor
reaches loses its wire capacitance with no warning at all.

OpenSTA must read the SPEF with no warning. For every net, the total
capacitance that it reports at each edge must equal, within 1 aF, the wire
rule plus the Liberty ``rise_capacitance`` or ``fall_capacitance`` of each
load pin plus the ``set_load`` of each output port. On N11 this is 2 fF of
wire and two nand2_1 B pins, 6.570 fF falling and 6.980 fF rising at the hot
corner.

Linking and libraries
~~~~~~~~~~~~~~~~~~~~~

At each corner the design is linked twice, with the kit's Liberty alone and
with ours read first. OpenSTA 3.1.0 links a cell to the first library read
that holds it but takes its tables and pin capacitances from the last, so
reading ours and then the whole kit file links dfxtp_1 to ours and times it
with the kit's figures. We therefore read ours and then a copy of the kit's
file without the cells that ours holds (``build/design/liberty/``). The
library report fails if any cell of the design is held by two libraries.
Today dfxtp_1 and nand2_1 come from ours and every other cell from the kit.

STA work on the design runs in a child ``sta`` of its own, because the unit
tests share one ``sta``. A run fails on a non-zero exit or on any line of
its log that starts with ``Warning`` or ``Error``.

SDF and Yosys
~~~~~~~~~~~~~

At each corner STA writes an SDF of the design, and a fresh ``sta`` reads it
back with no warning. ``report_annotated_delay`` and
``report_annotated_check`` must then show every arc and check annotated.

Yosys reads our Liberty of each corner and maps the four-bit shift register
in ``tests/cases/yosys/`` onto it with ``dfflibmap``. Its log must hold no
warning or error, and the mapped netlist must consist of four dfxtp_1.

Path decks
----------

The ngspice side of the per-arc table comes from path decks of the test
design, one corner at a time. The decks are the same for the kit's Liberty
and ours, because the transistor netlist does not depend on the Liberty, so
each corner is planned and simulated once with the kit's Liberty linked.
OpenSTA times the design with ours read first only for its ``report_dcalc``
figures.

- Planning runs in a child ``sta``. Every delay arc of every instance
  (combinational, register clock to Q, reset, latch D to Q, latch GATE to
  Q) is listed with each output edge, and arcs are taken in sorted order.
  For an arc that no path yet covers, ``report_checks -through FROM
  -rise_through|-fall_through TO -format full_clock_expanded`` gives the
  worst path, which covers every arc along it, clock network included.
  The arcs that no timed path reaches get decks of our own (below). The
  cover check fails a run in which any arc has no deck.
- ``write_path_spice`` writes each path's deck in an ``sta`` of its own,
  from explicit path arguments (the startpoint's clock pin, every later pin
  with its edge, the endpoint), on the scannable netlist copies. It crashes
  on paths that start at a port with no cell arc before the first pin, so a
  crash fails that deck alone and its arcs get decks of our own.
- The post-processor reads the deck back with a parser that fails on any
  line it does not know, and writes ``decks/path_deck.sp``: the corner's
  model include list, ``.temp``, a 2 ps maximum step in place of the
  0.1 ps one, and a measure of every stage from its input pin to its output
  pin at the Liberty's thresholds, on the path's edges, from the launch
  edge on.
- The input source keeps ``write_path_spice``'s edge times, and every ramp
  is rebuilt from the slew ``report_checks`` shows at the path's first pin
  (full swing = slew / 0.6). The launch is the second edge of the source in
  the path's direction.
- Side pins of sequential and clock-gating stages come from the cell's
  Liberty function. A clock gate's enable pin is high. For a launch
  register or latch, the levels of the other inputs are the first, counting
  up from all low, under which clear and preset are inactive and the next
  state (or latch data) equals the data pin for either stored state, which
  gives RESET_B high, SCE and SCD low and DE high. The data pin is a PWL at
  the opposite level and moves to the path's level a quarter period before
  the launch edge, so the state before the measured edge is set.
- Every net after the input source must reach each of its receivers
  exactly once. Off-path receivers that ``write_path_spice`` leaves out,
  and the capture cell at the endpoint, are instantiated from the netlist
  copy with their other inputs low (so clocks are still and scan enable
  is off). A capacitor is added only for ``set_load`` on an output port,
  never for a Liberty pin capacitance.
- The deck check reads the finished deck text and rejects a deck whose
  launch ramp differs from the ``report_checks`` slew by more than 1%,
  whose net misses or doubles a receiver, or whose capacitors on a net do
  not sum to the wire and port capacitance STA sees on it. A stage whose
  output does not make the path's edge fails its measure, and the run
  fails with it.

Decks of our own
~~~~~~~~~~~~~~~~

Latch D to Q (STA splits paths at a transparent latch), reset RESET_B to Q
(OpenSTA times no path through it) and the falling edges of the clock
inverter and the clock gate (no path launches from them) are measured on
``decks/arc_stage.sp``. The input pin is driven by a straight ramp of the
slew ``report_dcalc`` uses, the latch is held open, a register is first
clocked to the level that the reset then clears, and side pins of other
cells are the first levels under which the output follows the input. The
output net carries its receivers from the netlist copy, its SPEF wire
capacitance and its port loads. The same template with the output net
replaced by one capacitor of the STA total is the second source of one arc
(``tests/paths.test`` paths-6.1).

Per-arc report
--------------

Each arc and output edge of the test design gets one row, with the delay
that OpenSTA's ``report_dcalc`` gives and the delay that ngspice measures
on the same stage. The error is STA less ngspice, in % of the ngspice
delay and in ps, so a slower ngspice gives a negative error. We keep this
sign in every table, histogram and list of misses. The rows are also
written to ``build/correlate/per_arc.csv``, one a line, under a header that
names each column with its unit (``load_fF``, ``report_dcalc_ps``,
``ngspice_ps``, ``error_pct``, ``error_ps``), for a spreadsheet or a
script (arcs-5.1 and 5.2).

The parser reads the whole text of one or more ``report_dcalc -digits N``
commands and gives one record per arc and edge. A line must be one of the
forms that OpenSTA 3.1.0 prints for a two-dimensional table lookup: the arc
header (library, cell, arc sense, arc type), the edge line, the pi model
line that parasitics add, the PVT line, the table lines, the table value,
the PVT scale factor, ``Delay``, ``Slew``, ``Check``, the driver waveform
slew and the closing row of dots. Any other line, a line out of its place,
a number that does not read, a header without edges and a text that ends
inside a block stop with the text's name and line. Scalar and
one-dimensional tables and ``Annotated value`` lines are not accepted
today, because no arc of the test design has printed them.

Values are taken in the Liberty's units (ns and pF) and the rows hold ps
and fF. With parasitics read, the printed ``total_output_net_capacitance``
is the effective capacitance, so the load of a row is C1 + C2 of the pi
model, the whole net. Without parasitics it is the printed total.

.. list-table:: Row keys
   :header-rows: 1

   * - key
     - contents
   * - ``corner``, ``library``
     - corner name (``hot``, ``cold``) and the Liberty's library name
   * - ``instance``, ``cell``, ``from_pin``, ``to_pin``
     - the arc
   * - ``edge``
     - output edge, ``rise`` or ``fall``
   * - ``class``
     - arc class, below
   * - ``load_ff``
     - total capacitance that OpenSTA sees on the output net (fF)
   * - ``sta_ps``, ``ngspice_ps``
     - report_dcalc delay and ngspice delay (ps)
   * - ``error_pct``, ``error_ps``
     - STA less ngspice, in % of ngspice and in ps

The class comes from the cell's family and the pins, and a ``report_dcalc``
arc type, when given, must agree with it. Any other arc stops the report.

.. list-table:: Arc classes
   :header-rows: 1

   * - class
     - arcs
     - report_dcalc arc type
   * - combinational
     - inputs to X or Y of inv, buf, nand, nor, and, or, xor and xnor gates
     - combinational
   * - clock to Q
     - CLK to Q of dfxtp, dfrtp, sdfxtp and edfxtp
     - Reg Clk to Q
   * - reset
     - RESET_B to Q of dfrtp
     - Reg Set/Clr
   * - latch D to Q
     - D to Q of dlxtp
     - Latch D to Q
   * - latch GATE to Q
     - GATE to Q of dlxtp
     - Latch En to Q
   * - clock gate
     - CLK to GCLK of dlclkp
     - combinational

Histograms count rows per class and edge in error bins with edges at -10,
-5, -2, 0, 2, 5 and 10%, plus the two open ends. An error that lies on an
edge is counted in the bin above it, so 0% is in the 0 to 2% bin and 10%
in the top bin. They are written as Markdown tables and as one PNG per
class and edge, drawn by gnuplot (Debian's ``gnuplot-nox``, which
``scripts/setup`` installs). A missing gnuplot, a gnuplot that fails or a
PNG that is not written stops the report.

The arcs limit is 5% or 2 ps, whichever is larger, so a row misses when
its error passes both 5% and 2 ps. The report ``reports/per_arc.md`` names
the command that made it and then, for each corner and each library (the
kit's first, then ours for the cells it holds), gives the per-arc table,
the histograms, the misses and the median and worst error per class and
edge. The worst error is the largest in size, in %. Misses of the kit's
Liberty are findings and are listed, not failed.

The parser's fixtures in ``tests/cases/arcs/`` were printed by ``sta`` with
the kit's tt_100C_1v80 Liberty on a small design of one nand2_1, dfxtp_1,
dfrtp_4, dlxtp_1 and dlclkp_2, with and without a SPEF. ``generate.tcl``
in that folder made them.

Per-path results
----------------

Each register-to-register path of the test design is timed by
``report_checks`` and simulated whole in its ``write_path_spice`` deck, at
each corner, with the kit's Liberty and with ours read first (the kit's for
the cells ours lacks). ``tcl/dicorel/perpath.tcl`` holds the code, and
``make per-path`` writes ``reports/per_path.md`` from ``lib/``. In CI
``make correlate`` writes ``build/per_path.md`` from ``build/lib`` and
fails on a path gate miss, after the report and
``build/correlate/per_path.csv`` are written.

Selection
~~~~~~~~~

A child ``sta`` lists every path from a register clock pin to a register
data pin with ``report_checks -path_delay max`` (setup) and ``min`` (hold),
``-group_path_count`` and ``-endpoint_path_count`` 1000, in the
``full_clock_expanded`` form. A run that lists 1000 paths stops, because
the list may be cut. The parser reads the whole text: the data arrival
points, the launch and capture clock edges, the capture clock points, each
term of the required time, the summary and the time borrowing block. A
line it does not know, or a path that ends before its slack, stops the
run.

For each corner, Liberty, launch edge and check we keep:

- the worst three paths by slack, taking the worst path of each endpoint
  first, as ``report_checks -group_path_count 3`` does. Equal slacks are
  ordered by startpoint, endpoint and path arguments;
- every path between consecutive instances of the direct path
  (``direct_path`` in ``tcl/dicorel/config.tcl``). STA splits it at the
  latch, so it appears as two paths, one from each launch edge;
- with our Liberty, every path whose arrival runs only through cells that
  our Liberty holds. The endpoint's own cell does not count, and the clock
  network before the launch register does.

The launch edge is the edge of the clock port at the head of the data
arrival, so a path launched by a latch behind the clock inverter is a
falling-edge path.

Path decks and capture clock decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A path's deck is written and post-processed as for the per-arc table
(Path decks above), once for every distinct set of path arguments, and
passes the same deck check. Besides the stage measures, the
post-processor measures the arrival from the source's crossing at its
launch edge to the endpoint pin's crossing, both at the Liberty's input
threshold, and the endpoint's slew between the Liberty's slew thresholds
(divided by ``slew_derate_from_library``). The arrival must equal the sum
of the deck's stage delays within 1 ps; the nets between stages are
0.001 ohm, so the two agree to well under 1 fs in practice, and a deck
that breaks this stops the run.

The capture clock of each path gets a deck of its own
(``decks/clock_path.sp``). An ideal source drives the clock port with a
ramp of the port's slew, and the cells of the capture clock network (the
clock inverter or dlclkp_2) follow the capture points of the report. A
clock gate's enable pin is high and an inverter has no side pin. Every
net that such a cell drives carries its SPEF wire capacitance, its port
loads and every receiver from the netlist copy, each with its other inputs
low. The deck measures the arrival at the capture clock pin from the
port's crossing, and that pin's slew, on the third edge of the port in
the capture direction. A capture pin on the port's own net arrives with
the port.

Required time and slack
~~~~~~~~~~~~~~~~~~~~~~~

STA's three figures are those ``report_checks`` prints. The ngspice ones
are:

- arrival = launch edge time + path deck arrival;
- required = capture edge time + clock deck arrival + term;
- slack = required - arrival for setup, arrival - required for hold.

The term is minus the setup or plus the hold of the capture cell's
``rise_constraint`` or ``fall_constraint`` (by the data edge) for
``setup_rising``, ``hold_rising``, ``setup_falling`` or ``hold_falling``
(by the capture clock pin's edge), from the Liberty that STA linked for the
capture cell. It is looked up at the endpoint slew of the path deck
(``constrained_pin_transition``) and the capture pin slew of the clock deck
(``related_pin_transition``), so both slews are simulated ones. A latch's
setup has no constraint term, as STA times it to the opening edge with
the time borrowed, so the term is the report's time borrowed from
endpoint (0 on every path of the test design). The same lookup at the
report's own slews must give the report's printed term. The report rounds
slews and term to 0.1 ps, so the term must lie within the lookup's range
over the rounded slews, widened by half a digit. A clock reconvergence
pessimism or source latency other than 0 and any other term of the
required time stop the run.

Path error and path gate
~~~~~~~~~~~~~~~~~~~~~~~~

The path delay is the arrival less the ideal launch edge time, in STA and
in ngspice alike. The error is STA less ngspice, in % of the ngspice path
delay and in ps. A setup and a hold row of one path share its deck, so
they show the same error. With our Liberty every row whose arrival runs
only through our cells must be within 10%, and ``make correlate`` fails
otherwise. Rows of the kit's Liberty, and rows of ours through a cell that
ours does not hold yet, are reported, and those past 10% are listed as
path misses, which fail nothing. The CSV has one row a line with
``sta_arrival_ns``, ``ngspice_required_ns``, ``error_pct``, ``error_ps``
and the other columns of the table, the deck slews and the constraint
term.

Fingerprints of the finding reports
-----------------------------------

The per-arc and per-path reports in ``reports/`` are made by ``make
per-arc`` and ``make per-path`` outside CI, so CI cannot see whether they
still describe the tree. Each therefore carries a fingerprint of every
file its runs read, and ``make check-reports`` takes the fingerprint again
without simulating. A stale, missing or garbled line fails the check, with
the ``make`` target that renews the report.

``finding_reports`` in ``tcl/dicorel/config.tcl`` lists each committed
report with its target, script, Liberty folder and the deck templates its
runs expand. The writer and the check both build the report's inputs from
that entry, so the two cannot disagree on what is hashed.

.. list-table:: Inputs of a finding report
   :header-rows: 1

   * - group
     - inputs
     - taken as
   * - ``sources``
     - every ``tcl/dicorel/*.tcl``, the report's script, ``bin/dicorel``
     - Tcl without comments, the launcher whole
   * - ``decks``
     - the templates of the report (``path_deck`` and ``arc_stage`` per
       arc, ``path_deck`` and ``clock_path`` per path)
     - without comment and blank lines
   * - ``netlists``
     - the netlist copy of every kit cell that the design's Verilog
       instantiates, as the decks include it
     - without comments, includes replaced by their hashes
   * - ``models``
     - the include list of each corner's section of ``sky130.lib.spice``
     - the run cache's hash, every include followed
   * - ``liberty``
     - the kit's Liberty of each corner and ours from the report's folder
     - the kit's whole, ours without comments
   * - ``design``
     - ``c17_top_mapped.v`` and ``c17_top.sdc``
     - whole
   * - ``tools``
     - ``ngspice --version`` and OpenSTA's version and commit
     - as printed

The SPEF is written by the run from the linked design, so the Verilog and
the package cover it. Labels name files by their place in the project or
by cell and corner, never by path, so a clone anywhere gives the same
fingerprint. A comment in Tcl is a command that starts with ``#`` in a
script or in a braced word that spans lines. A braced word on one line is
kept whole, because it is as often a list or a pattern (``{## hot}``) as a
body, and a ``#`` inside quotes is kept too. Comments are left out of our
Liberty because ``make lib`` rewrites its header line on every run.

Each line of a group holds its label and its SHA-256, the group's hash is
that of its lines, and the fingerprint is the SHA-256 of the seven group
hashes in the order of the table. The report carries it in one line after
the paragraph that names the run, with the first 12 hex digits of each
group so that the check can name the groups that changed::

   Fingerprint: 64 hex digits (sources 12 hex digits, decks ..., tools ...).

The writer takes the fingerprint before its runs and again after them, and
stops (dicorel-2310) if an input changed on the way, since no fingerprint
then fits the report. The run cache gives back every deck that did not
change, so a second run is short. The check reads each report and fails
on:

.. list-table:: Check of a committed report
   :header-rows: 1

   * - code
     - fault
   * - 2301
     - the report is missing
   * - 2302
     - no line starts with ``Fingerprint``
   * - 2303
     - the line does not read as above (named by file and line)
   * - 2304
     - more than one fingerprint line
   * - 2305
     - the fingerprint differs from the tree's, with the groups that changed
   * - 2306
     - no ``Made by`` line names the report's own target
   * - 2307
     - an input cannot be read

Every message names the target that renews the report, for example
``reports/per_path.md is stale: renew it with make per-path``. Reports of
``make correlate``, made in CI from ``build/lib``, carry a fingerprint line
as well, and are not checked. ``tests/findings.test`` runs both report
writers on a small case (``tests/cases/findings/nand_pair.v``, two launch
registers into one capture register through a nand2_1, at the hot corner
with the kit's Liberty and ours), so a change that breaks a report fails
CI before the report is renewed.

Monte Carlo
-----------

Sigma comes from mismatch alone: a sample reads the corner's ``tt_mm`` or
``ss_mm`` section of ``sky130.lib.spice`` (``MC_MM_SWITCH=1``,
``MC_PR_SWITCH=0``) through its include list, with ``.option seed`` set to
the run set's base plus the sample number. The bases are fixed in
``tcl/dicorel/config.tcl``:

.. list-table:: Seed bases
   :header-rows: 1

   * - run set
     - seed base
     - samples
   * - full build (``make lib``)
     - 1000
     - 50 at every grid point; 1000 at the reference points and the four
       grid points around each off-grid CI figure (the reference set)
   * - CI check (``make check-sigma``), and the seed rule of ``make lib``
     - 5000
     - 50 a corner
   * - settlement (``make settle``)
     - 9000
     - 1000 at the point of each listed miss
   * - path Monte Carlo
     - 13000
     - not built yet
   * - early and late study (``scripts/early_late_study.tcl``)
     - 17000
     - 200 and 1000 at the cold reference point
   * - second source of constraint sigma (``make second-source``)
     - 21000
     - 50 a corner at the reference point

A sample runs the same template as the nominal tables. In the full build
a sample is one deck a table: the CLK to Q grid, or one constraint table.
The reference set runs point decks on the same seeds, one a table and
sample, and its samples alone give the statistics of its points, so the
grid decks of samples 1 to 50 do not count there. ``make reference``
runs the reference set of the named cells by itself and replaces only
the rows of its points. It refuses a cell whose statistics were made
under another fingerprint, because the rows it keeps would then come
from other decks.
A CI sample is one deck a cell and corner that holds every CI figure of
the cell, its delay points first and its searches behind them (for
dfxtp_1 two delay points and two searches), and a settlement sample is one
deck with its figure alone.

The draw of a seed is fixed through the deck. The CI deck of samples 1 to
5 at each corner, with a whole-range bisection of each search and the
reference delay point again at its end, gives the same CLK to Q delays
first and last (test mc-6.2 allows 0.1 ps). A change of the ``.control``
section keeps the draw as well: the CI deck of sample 1 at the hot corner
with every search start moved 20 ps gives CLK to Q values equal to the last
written digit (mc-6.4). A new committed nominal value therefore leaves the
samples of a settlement as they are. We take any change of a cell's
netlist part as a new draw, which reopens every settlement of that cell.

Short search
~~~~~~~~~~~~

A search inside a sample starts with the reference run at the top of the
point's range, then tries the committed nominal value plus one and two
committed late sigmas, where nearly every sample passes. Every later try
is one guess:

- with two passing offsets whose clock to Q growth over the reference is
  at least 0.5% and falls with the offset, the growth is extrapolated
  log-linearly to 10%, but at most two probe steps below the lower one;
- else, with a failing offset that captured (growth over 10%) and a passing
  one with growth of at least 0.5%, log-linear interpolation between them;
- else one probe step below the lowest passing offset, or half the bracket
  once a failing offset is known.

A guess is rounded up to the lattice and kept strictly inside the bracket,
so the search ends, like the others, on a passing point whose lower
neighbour failed. After eight guesses it halves what is left within the
full search's halving count. A passing offset below a failing one fails
the run, as does a sample that does not capture at the reference offset.
Growth under 0.5% is left out because it is noise far from the boundary:
in the cold decks of mc-6.3, hold delays 1 and 2 late sigmas out lay 0.8%
below to 0.4% above the reference.

The growth near the boundary differs by kind (decks of mc-6.3). Hot setup
growth of sample 1 ran from 0.4% at 228 ps to 8.7% at 148 ps, one e-fold
in about 27 ps, so the probes put the crossing within 4 ps of the answer
(145 ps). Hold growth at both corners stays within noise until some 10 to
30 ps from the boundary (cold sample 1: 0.3% at 27 ps, 3.4% at 7 ps), and
cold setup growth of sample 1 was 0.05% at 174 ps and 5.6% at 28 ps from
it. There the search steps down by probe steps and halves before it can
interpolate.

In the CI Monte Carlo (``make check-sigma``, 50 samples a corner) a search
took on average 6.14 transients for setup and 8.44 for hold at the hot
reference point, and 7.70 and 10.44 at the cold one, the reference run and
both probes included. The command prints these counts with the ngspice
time of the sample decks.

The short search and a whole-range bisection of the same point in the same
deck gave the same lattice point for setup and hold at the reference point
of both corners in all 5 samples a corner (mc-6.3). Behavioural cases in
``tests/search.test`` drive the choices with a stand-in flop whose growth
is set per case: log-linear growth, a crossing just past and just below
the interpolated point, probe growths in the wrong order, a run out of
guesses, no capture at the reference and a failing offset above a passing
one. One case is a listed miss: a fail island on the passing side that
takes in the first probe is taken for the crossing (search-1.9). The
bisection does not see such an island either when none of its tries lands
on it.

The full build uses the short search too. A run of it (``make lib`` at
commit 7dda261) gave the statistics committed before it again at
the hot corner to the last digit, and at the cold corner at all but five
points, where they moved by 0.05% at most. At those five points
``dicorel_compare_searches`` (``scripts/compare_searches.tcl``) ran the
short search, the bracketed search of the earlier build and a whole-range
bisection in one deck for each of the 50 samples. The short search and the
bisection differ in 5 of the 250 searches, by 2 to 5 ps, and the short and
bracketed searches in 6. With 5 ns data ramps at the cold corner the 10%
rule changes sense more than once within a few ps (setup of D rising at
CLK 0.01 ns and D 5 ns, full-build sample 24, passes at 1847 and at 1849
ps and fails at 1848), so searches that take other paths end on other
crossings. The new statistics are committed, and the disagreement stands
in ``signoff/pending`` (``plan:lvf:short_search_equals_bisection``, listed
miss search-2.1).

A constraint table written as the larger of two side vectors (SCE of
sdfxtp_1, DE of edfxtp_1) is sampled point by point in the vector that
gives the nominal value there, the first on a tie. The nominal searches of
both vectors come from the run cache that ``make lib`` leaves. A
full-build sample runs such a table as one deck a vector, each holding the
points that vector governs, and a short search at one point takes the
point's vector.

Delay and transition sigma is the sample standard deviation. Constraint
sigma is written twice, early as the semi-deviation of the samples below
the sample mean and late as that of the samples above it, each with its own
count. The full build writes the statistics next to the Liberty as
``lib/dicorel_KITCORNER.sigma.tsv``, and every build, ``make lib`` and
``make`` alike, writes the LVF tables from that file alone.

The CI check judges the CI figures of ``config.tcl`` against the
committed statistics: for dfxtp_1 CLK to Q at the reference point (3, 3)
and the off-grid point (3.5, 3.5), both edges, delay and transition, and
setup and hold of D rising at (1, 2), early and late; for dfrtp_4, at hot
only, CLK to Q at (3, 3), both edges, RESET_B to Q (Q falling) at (3, 3),
delay and transition, and recovery of RESET_B rising at (1, 2), early and
late. A dfrtp_4 sample deck holds entries that drive D and entries that
drive RESET_B, and each delay entry is read with its own arc's tables
(four for CLK to Q, two for the clear arc). Each figure is judged by
the seed rule, off the grid against the committed table interpolated. A
figure that misses takes its
arc's sigma tables out of the written library and stands in
``signoff/pending`` as ``sigma:CORNER/CELL/RELATED-PIN/TIMING_TYPE/TABLE/
SIGMA_TYPE/POINT`` with both values and the interval. ``make lib`` runs the
check and writes those rows itself. CI fails when a figure whose arc is in
the library misses and when a listed miss passes. ``make settle`` runs the
settlement of each listed miss and commits it in ``lib/settled.tsv``; CI
accepts a passing settlement while the figure's CI value and its committed
value are unchanged.

``make lib`` also gives every other sigma table a second seed. At the
reference point of each table the CI list leaves out (for dfxtp_1 the
``fall_constraint`` tables of setup and hold, for dfrtp_4 setup and hold
of D, both edges, and removal of RESET_B, early and late) it runs 50
samples on CI's seed base, one deck a cell and sample holding one short
search a table. A miss there is listed and left out like a CI miss and is
settled the same way. CI cannot run it again, so it stays listed until it
is settled. ``make lib`` reads ``lib/settled.tsv`` too, so that it and CI
leave out the same arcs: a settled figure whose CI and committed values
are unchanged is not listed, and a failed settlement stays listed with its value in the reason.
A figure is settled once, and ``make settle`` refuses one that
``lib/settled.tsv`` already holds. After ``make settle``, ``make lib``
(every run then comes from the cache) writes the settled tables back.

The sample mean of every constraint point is checked against the
committed nominal value: it must lie within 3 standard errors plus 2 ps
(``dicorel::sigma::mean_agrees``). A mean that close to a nominal value
farther than that from zero has the nominal value's sign, so samples that
were negated, which would swap early and late, fail wherever the nominal
value lies more than half the tolerance from zero. ``make lib`` checks
every grid point of the full build and writes no statistics when one
fails; the CI check and the seed rule of ``make lib`` check their own
points and fail on a miss, whether or not the figure is listed. In the
full build of dfxtp_1 (``reports/lib_build/sky130_fd_sc_hd__dfxtp_1.md``)
the largest distance
was 0.53 of the tolerance at the hot corner (setup of D falling at CLK
0.01 ns, D 1.5 ns) and 0.29 at the cold corner, over 36 points a corner.

Full build by cell
~~~~~~~~~~~~~~~~~~

The full build runs one cell and one corner at a time, because it is long
(dfxtp_1's took 24,680 s of ngspice, 3662 s on 7 workers, at both corners)
and a new machine has no run cache. ``make lib CELLS="..." CORNERS="..."``
(``dicorel_write_lib -sigma full -cells ... -full_corners ...``) runs the
full Monte Carlo of the named cells at the named corners only, both
corners when CORNERS is empty. Without CELLS it runs it for every cell at
every corner where it carries LVF. The named cells' rows in the named
corners' ``lib/dicorel_*.sigma.tsv`` are replaced and every other row is
kept as read. The rows are sorted by cell and then by pin, related_pin,
timing_type, table, index_1, index_2 and sigma_type, so a rebuild of one
cell never moves the rows of another. The committed files were already in
that order (test build-1.4).

Every ``make lib``, with or without CELLS, then works on all cells:

- the nominal tables of every built cell (``dicorel::built_cells``) are
  rebuilt with full searches;
- the CI check and the seed rule of ``make lib`` run at the reference
  points of every cell with LVF whose fingerprint holds (below);
- every ``sigma:`` and ``fingerprint:`` row of ``signoff/pending`` is
  written again, and rows of other kinds are kept;
- every settlement in ``lib/settled.tsv`` is decided again;
- the Liberty of every built cell is written from the rebuilt tables and
  all committed statistics, so ``[[rebuilt]]`` still holds.

A change to the shared deck template or to a measurement rule therefore
shows in the CI figures of every cell at the next ``make lib``, whichever
cell was named, and a cell whose figures it moves is listed, settled or
rebuilt by name like any other miss. A settlement holds only while both its
CI value and the committed value it was judged against are unchanged
(see Settlements), so a cell rebuilt by name does not keep a settlement
judged against its old statistics.

Tests build-1.1 and 1.2 run the merge and the verdict step of a by-name
build of a stand-in cell (``standin_flop``). dfxtp_1's statistics lines and
``lib/settled.tsv`` stay byte for byte, the stand-in's old rows go,
including those of the point 1.5 that its new grid no longer has, and
dfxtp_1's pending row is written again when its CI figure moves and removed
when the figure now passes. Test build-1.3 sorts the rows the same way
from either input order.

``make lib CELLS=sky130_fd_sc_hd__dfxtp_1`` at commit 2a20534 ran on an
empty run cache with 7 workers. It took 3662 s and simulated 2220 runs
with 24,680 s of ngspice, of which the full Monte Carlo took 3366 s for
2000 runs and 22,886 s. The statistics files, ``lib/settled.tsv`` and
``signoff/pending`` came back byte for byte, and so did the two Liberty
files but for their first line, which names the command. The fingerprints
came back equal, with the new run named beside them, and every CI and
seed-rule figure equal to the last digit written, so the four settled
misses stay settled.

``make lib`` writes two kinds of report:

- ``reports/lib_build/CELL.md`` for each named cell: for each corner the
  run that made its statistics, that run's wall time, workers, sample
  decks, decks simulated, ngspice time and the fingerprint, then the mean
  checks, the CI and seed-rule lines and the runs of the last build. The
  corner figures come from ``lib/full_builds.tsv``, one row a cell and
  corner, which a full build rewrites for its own cells and corners only.
  Its wall time is that of the run's whole full Monte Carlo, and the row
  names the corners that run covered;
- ``reports/lib_build.md`` on every run: the build, a note that every
  built cell's nominal tables come from it, a table of every built cell
  with the run that made its statistics (from ``lib/fingerprints.tsv``) and
  where its LVF is written or left out, then the run figures, the CI and
  seed-rule lines and the runs by corner and kind.

The arguments are checked before any run:

.. list-table:: Errors of make lib CELLS
   :header-rows: 1

   * - error
     - case
   * - dicorel-903
     - CELLS names a cell outside the plan, or no cell. The message lists
       the plan's cells.
   * - dicorel-917
     - a cell of the plan that is not built yet
   * - dicorel-919
     - ``-cells`` or ``-full_corners`` without ``-sigma full``
   * - dicorel-920
     - ``-full_corners`` empty, or naming a corner that ``-corners``
       leaves out
   * - dicorel-918
     - a named cell at a named corner where it is written but not listed
       with LVF

A named cell without LVF gets no full Monte Carlo, as every ``make lib``
rebuilds its nominal tables anyway, so ``make lib CELLS=`` with such a cell
alone rebuilds the library without running any cell's full Monte Carlo
again (build-2.4).

Cells with LVF
~~~~~~~~~~~~~~

``tcl/dicorel/config.tcl`` lists the cells that carry LVF, and the corners
where each carries it, in ``lvf_corners``, beside ``built_cells``. A
corner joins the list when its full build lands. A cell can join the
library with nominal tables ahead of its LVF (nand2_1 is planned that way).
A built cell that is not listed is written with nominal tables only, and
the cell table of ``reports/lib_build.md`` says so ("none, as the cell is
not listed in dicorel::lvf_corners"), and so is a listed cell at a corner
that is not listed. Every written cell and corner without LVF stands in
``signoff/pending`` as ``plan:lvf:CELL/CORNER``, and ``make check-sigma``
fails on a missing row, and on a row whose cell carries LVF there
(build-8.1 to 8.3). A listed cell and corner with no rows in the
statistics file stops the LVF writer with the cell's name (dicorel-1815).
No listed cell can therefore enter the written library without its own
full build. A listed cell that is not built stops every command (dicorel-5). Tests
build-3.1 and 3.2 cover the unlisted and the listed case, and build-2.3 the
cell that is not built.

Fingerprint
~~~~~~~~~~~

A change that no CI figure exercises, such as the glitch rule of removal
and latch hold, would leave sigma in the library that was measured under
the old rule. Each cell's statistics therefore carry a fingerprint of the
measurement that made them, one for each corner.

The fingerprint is the SHA-256 of the full build's decks of one sample
(for dfxtp_1 the CLK to Q grid deck and the four constraint-table decks).
They are expanded with the corner's mismatch models, without the seed
option and without search starts, so every search is in mode 0 over its
whole range. Comment and blank lines are dropped, and every ``.include`` is
replaced by the hash of its file, taken the same way and recursively: the
model include list, the kit's model files and the C-extracted netlist. The
fingerprint therefore covers:

- the deck template and the schedules;
- the measurement constants: push-out, growth floor, guess and widen
  limits, thresholds, VDD, temperature and the kit's index values;
- the cell netlist and the model files.

Seeds, search starts and comments are left out, and no path enters it. A
new committed nominal value moves only the search starts and keeps the
fingerprint, as it keeps the draw. The fingerprint takes about 0.1 s a cell
and corner once the model files are hashed, and 1.7 s the first time.

The full build takes the fingerprint of each named cell before its runs and
writes it with the run to ``lib/fingerprints.tsv``, tab separated, with a
header line of these columns in this order and one row a cell and corner,
sorted by cell and corner:

.. list-table:: Columns of lib/fingerprints.tsv
   :header-rows: 1

   * - column
     - contents
   * - ``cell``, ``corner``
     - the cell and the corner name (``hot``, ``cold``)
   * - ``fingerprint``
     - SHA-256 in lower-case hex
   * - ``run``
     - the note of the ``make lib`` that made the statistics and its
       commit, for example ``made by make lib CELLS="..." (...), at commit
       abc1234``

A missing, garbled or doubled record fails (dicorel-2102 to 2107).

``make lib``, ``make`` and ``make check-sigma`` compute the fingerprint
again, which needs no simulation. Where it differs from the committed one,
at that corner:

- the cell's sigma is left out of the written library;
- its CI figures and the seed rule of ``make lib`` are not run or judged;
- ``make lib`` writes the row ``fingerprint:CORNER/CELL  statistics made
  under fingerprint OLD, the tree gives NEW; sigma left out until make lib
  CELLS=CELL runs again`` in ``signoff/pending``;
- ``make check-lvf`` takes the listed rows as left out.

``make check-sigma`` fails when a cell's fingerprint differs and no row
lists it, and when a row lists a cell whose fingerprint holds. Test
build-4.3 changes the push-out from 1.1 to 1.12 in a copy of the package
and computes the fingerprint in a child ``sta``. dfxtp_1 is then stale at
both corners, with both fingerprints in its pending rows. A changed comment
in the deck template of a copy changes nothing (build-4.4), and seeds,
starts and comment lines leave the fingerprint as it is (build-4.2). Tests
build-4.5 to 4.10 cover the left-out sigma, bad records, the sort order,
the verdict of ``make check-sigma`` and the pending rows of other kinds.

dfxtp_1's statistics were made before the fingerprint existed. Their
records were given the fingerprint of the tree at commit a9245d8, hot
``12a16be588fcd11550aa69c0cb757a0b95116ba53e1deebc8d85552e7ec13b63`` and
cold ``3f08a4bb8d0eb08e2fb73781f9b63212e5049eed402f88b93249304f5266bd63``,
computed by running the fingerprint code against the package and the deck
templates of that commit. Today's tree gives the same two values
(build-4.1). We take these values to stand for the decks that made the
statistics. At a9245d8 ``make lib`` took all 2,220 of its runs from the run cache of
the full build, and a cache key is the SHA-256 of the whole expanded deck
with every include replaced by its file's content hash. Every full-build
deck that tree expanded was therefore byte for byte the deck that had been
simulated, and the fingerprint decks are those decks less the seed and the
starts.

Second source of constraint sigma
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make second-source`` (``dicorel_second_constraint``,
``tcl/dicorel/second.tcl``) measures setup and hold of D rising at the
reference point of each corner again with a deck and a search of its own,
``decks/second_constraint.sp``: plain PWL sources, the same 0.5 fF on Q
and the same pass rule, with a whole-range bisection on the 1 ps lattice
in place of the short search. It runs 50 mismatch samples a corner on seed
base 21000 and judges early and late against the committed statistics by
the seed rule, and the sample mean against the committed nominal value.
The run in ``reports/second_constraint_hot.md`` and
``reports/second_constraint_cold.md`` passes all 8 figures and both mean
checks at each corner. With the nominal models the deck gives the
committed 174 ps and -118 ps at the hot point (``tests/second.test``
second-3.2).

Early and late at the cold reference point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed setup sigma of D rising at the cold reference point is
161.50 ps early and 145.58 ps late, hold 143.72 and 161.00 ps, from 200
samples. ``scripts/early_late_study.tcl`` runs variants of a search in one
deck a sample, so each variant sees the same draw (seed base 17000). On
200 samples the whole-range bisection and a reference offset 2 ns further
out gave the short search's value in every sample, and a 3.5 fF load on Q
moved setup by 4.5 ps on average and hold by at most 1 ps, leaving sigma
and the split as they were (``reports/early_late_cold_paired.md``). On
1000 samples the spread is symmetric, with early to late 0.973 for setup
and 1.026 for hold and a bootstrap interval of about ±8%
(``reports/early_late_cold_1000.md``). A 200-sample split scatters by
about ±20% at 95%, which covers the committed lean of about 10%.

signoff simulates one sigma again: ``benches/clk_to_q_sigma.sp`` measures
dfxtp_1 CLK to Q at the reference point, and two ``[[spec]]`` rows take
its sigma over 50 mismatch samples at the hot corner with bounds from the
committed value by the seed rule.

Sigma statistics
----------------

Sigma is taken from the Monte Carlo samples of one figure in
``tcl/dicorel/sigma.tcl``. Delay and transition sigma is the sample
standard deviation (n - 1). Constraint sigma is split into an early and a
late semi-deviation, each over the samples on its own side of the sample
mean, sqrt(sum((x - mean)^2) / (n_side - 1)). A sample equal to the mean
joins neither side. Fewer than 2 samples, a side with fewer than 2, or a
sample that is not a finite number stops the run.

Seed rule
~~~~~~~~~

A CI sigma of n samples passes against the committed sigma s when it lies
inside s times sqrt(chi2(0.025, n - 1) / (n - 1)) to
s times sqrt(chi2(0.975, n - 1) / (n - 1)), ends included, or within 0.5 ps
of s. For early and late sigma, n is the count on that side. At an off-grid
CI figure, s is the committed table interpolated by
``dicorel::table::lookup``.

.. list-table:: Interval as a share of the committed sigma
   :header-rows: 1

   * - n
     - low
     - high
   * - 50
     - 0.8025
     - 1.1971
   * - 200
     - 0.9018
     - 1.0981

The chi-square quantile is found by bisection on tcllib's
``math::statistics::cdf-chisquare``, the regularized incomplete gamma
function, and matches the published chi2(0.025, 49) = 31.555,
chi2(0.975, 49) = 70.222, chi2(0.025, 199) = 161.826 and
chi2(0.975, 199) = 239.960 to 0.001. OpenSTA's handler for unknown commands
runs the result of an autoloaded command as a command, which breaks
tcllib's autoloaded ``math::ln_Gamma``, so we load it explicitly before the
first quantile.

A correct table still misses now and then. ``tests/sigma.test`` (sigma-4.1)
judges 2000 drawn cases of a 10 ps sigma with a fixed seed, 50 CI samples
against 200 committed ones:

.. list-table:: False-miss rate of a correct table, 2000 draws
   :header-rows: 1

   * - point
     - misses
     - rate
   * - reference point
     - 145
     - 7.25%
   * - off-grid point, four grid points of 200 samples
     - 113
     - 5.65%

The test accepts 5 to 11% for each. Its four grid points are drawn
independently, so the interpolated value scatters less than one grid point
and the off-grid rate comes out below the reference rate. In the full build
one deck covers the whole grid of an arc group, so neighbouring grid points
share their device draws and the off-grid rate will lie closer to the
reference rate.

Settlements
~~~~~~~~~~~

A miss can be settled once by 1000 fresh samples whose seed base is fixed
before they are run. The settlement value is judged against the committed
value with the interval of its own count (for early and late, the count
of its side), or by the same 0.5 ps. Settlements are kept in
``lib/settled.tsv``, tab separated, with a header line of these columns in
any order:

.. list-table:: Columns of lib/settled.tsv
   :header-rows: 1

   * - column
     - contents
   * - ``cell``, ``arc``, ``edge``, ``table``, ``sigma_type``
     - the figure, ``edge`` rise or fall, ``table`` one of the six nominal
       table names, ``sigma_type`` early_and_late, early or late
   * - ``index_1``, ``index_2``
     - the point of the figure
   * - ``ci_value``, ``ci_n``
     - the CI sigma that missed (ns) and its sample count
   * - ``settlement_value``, ``settlement_n``, ``seed_base``
     - the settlement sigma (ns), its sample count and seed base
   * - ``committed``, ``low``, ``high``
     - the committed sigma and the interval of ``settlement_n`` around it
       (ns)

Values are written with ``%.6g``. The first seven columns are the key, with
index values compared as numbers. The reader stops with the file and line
on an unknown, missing or repeated column, a row with the wrong number of
fields, a value that is not a number or not in its list, a repeated key and
``low`` or ``high`` that is not the interval of ``committed`` at
``settlement_n``. A
missing file holds no settlement.

A settled figure stays settled while its CI value and the committed value
it was judged against, both written with ``%.6g``, equal the settled
``ci_value`` and ``committed``. Any change that moves either reopens the
miss, and CI prints it as reopened by a changed CI or committed value. A
committed value 0.00250001 ns against a settled 0.0025 ns reopens it, and
0.002500001 ns does not (build-5.1).

LVF
---

Our Liberty carries the sigma of each nominal table as an LVF table on the
same grid, taken from a statistics file beside the library,
``lib/dicorel_KITCORNER.sigma.tsv``. The writer reads nothing else for
sigma. ``dicorel::lvf::attach`` adds the tables to the cell dicts of the
characteriser, and ``dicorel::writer`` writes them after the nominal tables
of their timing group:

- ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``,
  ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` with
  ``sigma_type : "early_and_late"``;
- ``ocv_sigma_rise_constraint`` and ``ocv_sigma_fall_constraint`` twice,
  first with ``sigma_type : "early"`` and then with ``"late"``.

The sigma tables name templates of our own (``dicorel_sigma_delay_7x7_1``,
``dicorel_sigma_constraint_3x3_1``) with the variables and the kit's index
values of the nominal template. A table is attached only when the file
holds every point of its grid, and a cell, arc or table on the leave-out
list is not attached. An entry of that list is ``{cell}``,
``{cell pin related_pin timing_type}`` or the same with the table name.
With no rows the writer gives the nominal library byte for byte as before.

We write the Liberty names only. OpenSTA 3.1.0 looks for constraint sigma
under ``ocv_sigma_rise_constraiint`` and ``ocv_sigma_fall_constraiint``,
which are not Liberty, so it does not apply ours (below).

Statistics file
~~~~~~~~~~~~~~~

The file is tab separated with the column names on the first line, in any
order. One row holds one grid point of one table.

.. list-table:: Columns of the statistics file
   :header-rows: 1

   * - column
     - contents
   * - ``cell``, ``pin``, ``related_pin``
     - the timing group, with ``pin`` the pin that holds it (Q for CLK to
       Q, D for setup and hold)
   * - ``timing_type``
     - ``rising_edge``, ``setup_rising``, ``hold_rising``
   * - ``table``
     - the nominal table that the sigma belongs to
   * - ``sigma_type``
     - ``early_and_late`` for delay and transition, ``early`` or ``late``
       for constraints
   * - ``index_1``, ``index_2``
     - the grid point, as the kit's index values (ns, pF)
   * - ``n``
     - samples behind the value, for early and late the count on that side
   * - ``value``
     - sigma in ns, written with ``%.6g``
   * - ``seed_base``
     - seed base of the run set

``read_statistics`` stops with the file and line on a missing, unknown or
repeated column, a row with the wrong number of fields, a number that is
garbled or not positive, ``n`` below 2, a table or ``sigma_type`` that does
not fit the timing type, a repeated grid point and a table that misses a
point of its grid. The grid is the set of ``index_1`` and ``index_2``
values that the table's own rows carry. ``write_statistics`` reads its
text back before it writes the file.

Read-back check
~~~~~~~~~~~~~~~

``dicorel::lvf::check_readback`` reads a written library back and compares
every ``ocv_sigma`` table with the statistics file, keyed by cell, pin,
related pin, timing type, table and ``sigma_type``. Values must agree at
``%.6g``, the precision of the file, and index values at ``%.10g``, the
precision of the writer. It fails on a differing value, a grid point on
one side only, a table in the file that is not written, a written table
that the file lacks and a left-out table that is written anyway. The
message names the first five differences and the count. The check catches
a swapped table whatever its values, which the seed rule cannot, because
the early and late sides of a near-normal spread are alike.

``bin/dicorel scripts/check_lvf.tcl -lib_dir DIR`` runs the check on every
``dicorel_*.lib`` in DIR against ``lib/``, or ``-statistics_dir``, with an
optional ``-leave_out`` list. It prints one line a corner and exits 1 when
any corner fails, when a statistics file has no Liberty in DIR, and when
DIR holds no library.

OpenSTA and POCV
~~~~~~~~~~~~~~~~

OpenSTA 3.1.0 takes the POCV mode from the variable ``sta_pocv_mode``
(``scalar``, ``normal`` or ``skew_normal``), which ``sta::set_pocv_mode``
sets. We set ``set sta_pocv_mode normal`` before ``read_liberty``. It then
reads our LVF without a warning, ``report_dcalc`` prints the delay and
slew sigma of CLK to Q, and ``report_slack -report_variance PIN`` prints
each slack as ``mean[sigma]``. The setup and hold arcs show no
``Check sigma``.

Test ``lvf-4.2`` times a dfxtp_1 into a dfxtp_1 (``tests/cases/lvf/``) in a
child ``sta`` with every constraint sigma at 0 and at 0.1 ns. The slack
sigmas at the capture D pin are equal. With the 0.1 ns tables renamed to
the misspelled names, every slack sigma grows, so the test can see a
constraint sigma that OpenSTA reads. Our own slack sigma must add the
constraint sigma from our table.

Switching the mode after a timing update:

- from ``scalar`` to ``normal`` prints nothing, and the next report stops
  ``sta`` with a segmentation fault (``lvf-4.3``), so the mode must be set
  before the design is read;
- from ``normal`` to ``scalar`` prints nothing, and the next report gives
  the slack without sigma (``lvf-4.4``).

Planted faults
~~~~~~~~~~~~~~

``tests/faults/clamped_lookup.patch`` makes ``dicorel::table::lookup``
return the nearest grid point instead of interpolating. The interpolation
tests of ``tests/table.test`` catch it (table-1.2, 1.3, 1.5 and 1.6 fail),
and the ``clamped_lookup`` entry in ``signoff/dicorel.toml`` runs them. The
off-grid CI figure is not credited with it, because at the midpoint of
neighbours 40% apart the clamped value still lies inside 0.80 to 1.20 of the
interpolated one.

``tests/faults/launch_ramp.patch`` makes the post-processor drive the
launch pin of every path deck with a ramp of a fixed 0.01 ns slew in place
of the slew that ``report_checks`` shows at the path's first pin (0.1 ns at
the clock port). The deck check of the launch ramp then finds the clean
deck of paths-3.4 wrong as well, so that test fails; the ``launch_ramp``
entry runs it alone (``DICOREL_MATCH=paths-3.4``, 21 s). The path gate is
not credited with this fault.

``tests/faults/early_into_late.patch`` makes the writer put the early hold
sigma into the late ``ocv_sigma`` table of every hold group. The statistics
are committed in ``lib/*.sigma.tsv``, so ``make`` writes LVF into
``build/lib`` for dfxtp_1 at both corners and for dfrtp_4 at hot. The
``early_into_late`` entry rebuilds ``build/lib`` with ``make`` on the patched
copy and runs ``bin/dicorel scripts/check_lvf.tcl -lib_dir build/lib``. This
read-back check compares every written ``ocv_sigma`` table with the
statistics it came from, and on the patched copy it prints
``ocv_sigma read-back differs from``. Test ``lvf-5.1`` applies the patch to
a scratch copy with the fixture statistics, where the clean copy passes and
the patched one fails on the late hold table.

``tests/faults/rise_fall_swap.patch`` makes the writer put the cell_rise
sigma of dfrtp_4's CLK to Q arc into its ``ocv_sigma_cell_fall`` table and
the cell_fall sigma into its ``ocv_sigma_cell_rise`` table. The
``rise_fall_swap`` entry rebuilds ``build/lib`` with ``make`` and runs the
same read-back check, which names the ``ocv_sigma_cell_fall early_and_late``
table. The seed rule does not catch this fault. It judges fresh samples
against ``lib/*.sigma.tsv``, and the swap leaves that file as it is.

The fixture ``tests/cases/lvf/dicorel_tt_100C_1v80.sigma.tsv`` is written
by ``generate.tcl`` in that folder on the grids of ``lib/``. Its sigmas
follow made-up formulas, with every table different and each late hold
sigma twice the early one, and come from no run.
