Cost
====

CI must end within 60 minutes on a machine with 2 cores as well as on this one with 8, so every bench is budgeted in CPU time, about 110 CPU-minutes for the whole of ``.ci/run``. The budget of each bench is the plan's (Cost), and this page gives what each costs as built.

Benches
-------

``bash benches/cost.sh`` times each bench with ``/usr/bin/time`` through ``signoff sim``, user and system time added. It runs each bench alone at each corner without mismatch (``--samples 0``), one run after another, and then at typical with its 40 mismatch samples as ``signoff`` runs them, eight at a time side by side. A ``signoff sim`` extracts its cell first. The figures below are from one run of the script on a clone of commit cc36de0, on this machine (8 cores, AMD EPYC) with nothing else running. ``convert`` was timed again in a second run of the script, after the script was changed to accept the exit status with which ``signoff sim`` reports a missed row.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical (CPU-s)
     - slow_hot (CPU-s)
     - fast_cold (CPU-s)
     - typical and 40 samples (CPU-s)
     - 43 runs (CPU-min)
     - Budget (CPU-min)
   * - ``noise``
     - 14.79
     - 6.95
     - 5.77
     - 193.95
     - 3.44
     - 7, with ``offset``
   * - ``offset``
     - 3.66
     - 3.44
     - 3.14
     - 78.01
     - 1.41
     -
   * - ``loop``
     - 13.95
     - 14.90
     - 12.38
     - 495.98
     - 8.72
     - 7
   * - ``convert``
     - 73.59
     - 65.85
     - 59.99
     - 2842.81
     - 49.48
     - 61, with the 3 runs of ``tail_quarter``

The ``noise`` run at typical holds the static case, which runs once, at typical without mismatch. The 43 runs of a bench are its typical run with the 40 samples and its slow_hot and fast_cold runs. Extraction takes 1.80 CPU-s for ``sar8_comparator``, 2.09 CPU-s for ``sar8_core`` and 4.07 CPU-s for ``sar8_adc`` (``signoff extract`` alone), and each ``signoff sim`` above includes one.

``noise`` and ``offset`` together take 4.85 CPU-minutes against their 7. ``loop`` takes 8.72 CPU-minutes against its 7, 12.2 CPU-s a run against 10, and stays listed until it is shortened (``hearthlay:cost:budget``). The plan's budget for ``loop`` and ``noise`` together, 14 CPU-minutes, holds with 12.17. ``convert`` takes 69.3 CPU-s a run over the typical run and its samples, against its 80, and 49.48 CPU-minutes for its 43 runs. With the three runs of ``tail_quarter``, at the corners' figures alone, it comes to 52.80 CPU-minutes against 61. The first run of the script gave 88.63 CPU-s for the typical run alone, where the second gave 73.59 CPU-s, with nothing else running in either, so a single figure can be off by a fifth.

The library's gallery is built in 0.96 CPU-s (``make -B gallery``) and judged by ``signoff run signoff/library.toml --only drc,lvs`` in 32.78 CPU-s.

Whole run
---------

``.ci/run`` on a clean clone of commit cc36de0 took 1198 s of wall time and 5477.9 CPU-s, 91.3 CPU-minutes (``/usr/bin/time``, user 5377.14 s and system 100.73 s), on this machine's 8 cores with nothing else running. pytest ran 1316 tests in 84 s of its wall time. The ``signoff run`` of ``signoff/sar8.toml`` spent 559 s of wall time in the spec group and 497 s in the faults group. A second ``.ci/run`` on a clean clone of commit 4a166c7, which changed only documents and the cost script, took 1044 s and 4656.1 CPU-s, 77.6 CPU-minutes (user 4561.38 s, system 94.67 s), with every figure of the specification the same, so the whole run's CPU time moves by about a sixth between runs. At review the CI run with the comparator alone took 22.7 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Item
     - CPU-min
     - Budget (CPU-min)
   * - ``convert``, 43 runs and 3 of ``tail_quarter``
     - 52.80
     - 61
   * - ``loop``, 43 runs
     - 8.72
     - 7
   * - ``noise`` and ``offset``, 43 runs each
     - 4.85
     - 7
   * - ``loop``, 40 runs of ``msb_unit_deleted_dnl``
     - 8.1
     - 12, with the rest
   * - the rest: build, checks, pytest, Icarus, DRC, LVS, extraction, the gallery and the other faults
     - 16.8
     -
   * - whole ``.ci/run``
     - 91.3
     - 110

The rest is the whole run less the benches and the fault's ``loop`` runs, each at its cost alone from the table above. The plan budgets 12 CPU-minutes for the rest with every fault but ``tail_quarter``, and the rest and ``msb_unit_deleted_dnl`` take about 24.9. The whole run is within its 110 CPU-minutes only because ``carry`` and ``carry_adc``, 23 CPU-minutes of the plan, are not written yet. With them at their budgets the first run would have taken about 114 and the second about 101, so the margin rests on the spread between runs, and ``loop``, the fault's 40 runs of it and the rest are shortened before those benches are added (``hearthlay:cost:budget``).

On 2 cores the whole run's CPU time spread evenly would take 45.7 minutes. pytest runs on one core, and the spec and faults groups run their simulations side by side, so the run stays within the 60 minutes if those two groups keep both cores busy. It has not been run on 2 cores.
