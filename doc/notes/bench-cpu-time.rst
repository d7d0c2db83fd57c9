CPU time of the deck benches
============================

1. Failure
----------

The bbpd, bbpd_lock, cp_code0, cp_switch and dac decks ended their control
blocks with ``rusage cputime`` so that each run would print its CPU time.
None of their logs held a CPU figure. A scratch deck of one resistor with
``rusage cputime``, ``rusage elapsed`` and ``rusage totaltime`` after an
operating point printed nothing for any of the three under ngspice-45 in
batch mode, while ``rusage time`` printed only the time of the last
analysis.

2. Cause
--------

In batch mode this ngspice prints no process CPU time through ``rusage``.
The analysis times that it does print leave out the operating points,
parsing and every analysis but the last, and a bench that loops over
``reset`` and ``tran`` runs many analyses.

3. Fix
------

Every deck bench now ends with one ``shell`` line that reads its own
ngspice process from the process table and prints ``cpu_s = N`` in whole
seconds. Three quirks of the control language shape the line, and each
was found in the same scratch deck:

* ``$$`` expands to the process id only when a character follows it, so
  the line names ``/proc/$$/`` and takes the id with ``basename``.
* Spaces around ``=`` are removed from a ``shell`` line, so the ``=`` of
  the figure is written as the octal escape ``\\075`` for ``printf``.
* One level of backslashes is removed, so each escape is doubled.

``ps`` comes from procps, which ``.ci/run`` installs. The line was added to
the cp, dtc, dtc_step, mmd and pfd decks, which printed no CPU time at
all, and replaces ``rusage cputime`` in the other five. The ring and logic
command benches print ``cpu_s`` from the resource usage of the bench and
the simulator runs it waited for.

4. Run
------

The scratch deck of one resistor printed ``cpu_s = 0`` with the final
line, and a scratch copy of the new dtc deck cut to three codes printed
``cpu_s = 42`` at tt_0v70_25c. No signoff run of a deck bench with the
line has finished yet (see "DTC table over every code").
