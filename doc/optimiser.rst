LNA optimiser
=============

`beisize optimise lna` searches the LNA sizes with optuna and ngspice in the loop. Every trial builds a sizes file from one point of the search, renders the xschem schematic, netlists it with xschem as `make lna` does, and runs benches/sp.sp, benches/noise.sp and benches/nodex.sp at typical, slow_hot and fast_cold. Each run has its own folder under the worker's folder and one ngspice thread, with the corner lines that signoff gives a bench. The post-script functions of the three benches read the run folders, so a trial sees the figures that `signoff run` prints for the same sizes.

Search space
------------

The elements outside the search (Cin, Rb1, the mirror device Mb of 10 um) come from the first cut, design/lna_first_cut.toml. The matches are searched in coordinates that keep each one a match, so that Lg with Ls, and Ld with Cout, move together.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Sets
   * - current_ma
     - 3.4 to 5.0 mA
     - Rref, from the tt diode of the mirror at M1's current density
   * - m1_fingers, m2_fingers
     - 24 to 60, 10 to 80 (5 um fingers)
     - M1 and M2 widths, and the mirror ratio W1 / 10 um
   * - input_ohm
     - 20 to 150 ohm
     - Ls = R Cin1^2 / (gm1 Cgs1), with gm1, Cgs1 and Cin1 = Cgg1 + Cgd1 from the tt tables in the stack
   * - input_detune
     - 0.8 to 1.6
     - Lg, the detune times the inductance that resonates Cin1 in series with Cin at 5.9 GHz, less Ls
   * - load_ohm
     - 51 to 400 ohm
     - Cout, the series element of an L-match from the 50 ohm port to this resistance at d2
   * - output_detune
     - 0.3 to 1.5
     - Ld, the detune times the inductance that tunes out the drain (0.639 fF/um of M2) and the Cout branch
   * - l1_nh, zero_ghz
     - 0.8 to 2.0 nH, 6.8 to 7.8 GHz
     - L1, and C1 from the spiral model's trap zero with it
   * - l2_nh, cbs_pf, c2_ff, rb2_ohm
     - 0.5 to 3.0 nH, 2 to 40 pF, 150 to 3000 fF, 100 to 2500 ohm
     - L2, Cbs, C2 and Rb2

Spirals come from the spiral inverse at w = 10 um and s = 3 um, MIMs from the square cap_cmim of the sizing, and Rb2 is 2 um wide below 1 kohm. A point that can't be drawn fails its trial.

Score
-----

Each binding row (s21_db, nf_db, s11_db, rejection_db, idd_ma, k_min, mu_min) is taken at its worst corner, and its margin is counted as a fraction of the row's larger limit, so 1.2 dB of S21 and 0.1 of K both count 0.1. The worst of these margins is positive when the trial meets every binding row. The score is a soft minimum of the margins with a softness of 0.02, which tends to the worst margin and still ranks the rows just above it. This matters, because mu at 0.1 GHz is 1/|S22| through the output DC block and sits a few 1e-6 above 1 on every design, so the worst margin alone is the same for every candidate that meets the rows.

The node-x check is a constraint: the least net conductance into x over the three corners must be at least 0.1 mS (beisize/checks/nodex.py). TPE steers away from trials that break it, and only trials that hold it can be written. Of those, a trial that meets every binding row wins over one that does not, and then the higher score wins. A trial whose sizes, xschem, ngspice or bench files fail is marked failed in the study with its message, and it never counts as a pass or a zero.

Rerunning it
------------

You rerun the search with

    make optimise JOBS=7

It builds the tables and the spiral model if they are out of date, and runs two studies. The first searches the whole space from the first cut (seed 1, 1000 trials) and writes design/search/stage1.toml. The second searches within a factor of 1.25 of that file's point (seed 2, 700 trials), writes design/lna_sizes.toml and renders xschem/lna.sch from it. Each file's header names its command, seed and trial count, the best trial, its figures at each corner and its point. You then run `make lna` and `signoff run signoff/lna.toml`.

The options of `beisize optimise lna` are:

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - --trials N, --seed S
     - trial count and seed; no time limit is used
   * - -j N
     - worker processes that share the study through optuna's journal file in the work folder
   * - --sampler tpe or random
     - TPE (20 random start-up trials, multivariate, constant liar) or optuna's random sampler
   * - --start FILE, --around F
     - the first trial, and a search within a factor F of it
   * - --work, --out, --schematic
     - run folder (emptied first), sizes file, and schematic ('' for none)

With -j 1 a study is repeatable: the same seed and trial count give the same best trial (tests/test_optimise.py). With several workers each worker seeds its sampler with the seed plus its index, and the order in which trials finish depends on the machine, so the best trial can differ between runs. The committed sizes came from `make optimise JOBS=7`.

Results of the committed search
-------------------------------

.. list-table::
   :header-rows: 1

   * - Study
     - Trials
     - Failed trials
     - First trial that meets every binding row
     - Best trial
   * - stage 1, whole space, seed 1
     - 1000
     - 7
     - 516th
     - 639
   * - stage 2, within 1.25 times, seed 2
     - 700
     - 0
     - 1st (its start)
     - 526

The figures of the committed sizes are in doc/lna.rst (Results).

Sampler benchmark
-----------------

`make bench-optimiser` runs the first study twice from the first cut, once with TPE and once with optuna's random sampler, with the same seed and trial budget (SEED = 1, BENCH_TRIALS = 600, -j JOBS), and prints for each the trials run up to the first candidate that meets every binding row at all three corners with the node-x margin held, and the best worst-corner margin. Its logs go to build/bench-optimiser, and it exits non-zero when either study fails. This is a benchmark, not a test, and CI does not run it.

The recorded run is `make bench-optimiser JOBS=6` (SEED = 1, 600 trials for each sampler, 6 workers), made on the code of commit 7a462f4. Its report lines, recomputed from the two study journals with the report function as committed, are:

.. list-table::
   :header-rows: 1

   * - Sampler
     - Trials run (failed)
     - Trials to the first candidate that meets every binding row
     - Best worst-corner margin
   * - TPE
     - 600 (13)
     - none within 600
     - -0.0013 (trial 584, k_min at fast_cold, 0.9987)
   * - random
     - 600 (99)
     - none within 600
     - -0.3471 (trial 7, s11_db at fast_cold)

Neither sampler met every row within 600 trials. TPE came within 0.0013 of K = 1, and the random sampler stayed a third of the s11_db limit short, with eight times as many failed trials, most of them (68) with the S21 notch outside 6.5 to 8.5 GHz, so that the sp post script gives no figures. The first study of `make optimise`, with the same TPE settings and 1000 trials on 7 workers, met every row at its 516th trial.

Because of the workers, a rerun gives other numbers. Note also that the worst-corner margin of every candidate that meets the rows is mu_min's few 1e-6 at 0.1 GHz, so the two samplers compare better by the trials that they need.
