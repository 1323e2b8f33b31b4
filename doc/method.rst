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
of every file it includes (followed through nested includes), of the model
section and of ``ngspice --version``. A failed run is never cached, and an
entry is written under a temporary name and renamed.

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
  delay at the reference offset, the largest of the point's range.
- Every search tries offsets on a lattice of whole picoseconds counted from
  zero and writes the passing end of a bracket one step wide. The range of
  a point is ±((clock ramp + data ramp)/2 + 1 ns), and its edges, stop time
  and time step follow from its two slews alone, never from the bracket.
  Schedules are computed once in ``characterise.tcl`` and reach the deck as
  vectors, kept to whole ps because ngspice prints a vector to six digits.
- A full search (``make lib``) tests the low end of the range and halves
  at most ceil(log2(W / 1 ps)) times for a range of width W. A search that
  starts from a committed value (``make``) confirms it with two transients,
  the value passing and the step below failing, besides the reference run.
  If that fails it widens 16, 128, 1024 and 8192 ps away, then to the range
  end, and halves from there. A search that does not close fails the build.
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
  that transient, and write the VPWR current times VDD. Q must lie within
  10% of VDD of the state's level. The seeds are needed because the
  operating point may otherwise settle either latch in either state, and a
  seed on Q alone does not reach the latches behind the output inverter.
  The operating point is the settled value, which a transient reaches only
  slowly. A 1 ms trapezoidal transient read state ``!CLK&!D&Q`` 17% high at
  the hot corner, and its answer moved with the time step. A 10 ms gear
  transient agrees with the operating point to within 1% in that state.
- Function, pins, ``ff`` group, supply pins and area come from the kit's
  Verilog model and LEF.
