LNA optimiser
=============

`beisize optimise lna` searches the LNA sizes with optuna and ngspice in the loop. Every trial builds a sizes file from one point of the search, renders the xschem schematic, netlists it with xschem as `make lna` does, and runs benches/sp.sp, benches/noise.sp and benches/nodex.sp at every corner of signoff/lna.toml and signoff/lna_crossings.toml. The corners are read from those two configurations and the files they include (beisize/corners.py), never copied, so the search sees the three corners of the specification and the seven crossings. Each run has its own folder under the worker's folder and one ngspice thread, with the corner lines that signoff gives a bench. The post-script functions of the three benches read the run folders, so a trial sees the figures that `signoff run` prints for the same sizes.

Search space
------------

The elements outside the search (Cin and the mirror device Mb of 10 um) come from the first cut, design/lna_first_cut.toml. The matches are searched in coordinates that keep each one a match, so that Lg with Ls, and Ld with Cout and the output trap, move together.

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
     - the series reactance from d2 to the port that, with the port, presents this resistance at d2
   * - output_detune
     - 0.3 to 1.5
     - Ld, the detune times the inductance that tunes out the drain (0.639 fF/um of M2) and the series branch
   * - l3_nh, output_zero_ghz
     - 0.4 to 2.0 nH, 6.8 to 8.0 GHz
     - L3, C3 from the spiral model's zero with it, and Cout so that Cout and the output trap keep the series reactance at 5.9 GHz
   * - l1_nh, zero_ghz
     - 0.8 to 2.0 nH, 6.8 to 7.8 GHz
     - L1, and C1 from the spiral model's trap zero with it
   * - l2_nh, cbs_pf, c2_ff, rb2_ohm
     - 0.5 to 3.0 nH, 2 to 40 pF, 150 to 3000 fF, 100 to 2500 ohm
     - L2, Cbs, C2 and Rb2
   * - rb1_ohm
     - 1 to 3 kohm
     - Rb1, which with Cin sets how fast the gate of M1 settles after power-up
   * - NAME_width_um, NAME_extra_turns
     - 4 to 16 um, 0 to 2, for each of Lg, Ls, L2, L1, Ld and L3
     - the strip width, and the turns above the fewest that reach the inductance at that width

Every spiral has a spacing of 3 um. Its inner diameter comes from the spiral inverse at the searched width and turns, on the grid that the generator draws and the trace check measures, and the generator's limits (2 to 30 um strips, at most a 400 um marker) bound it. Where the searched turns can't reach the inductance, the most turns below them that can are taken, so that every point of the width and turns can be drawn. MIMs come from the square cap_cmim of the sizing, and Rb2 is 2 um wide below 1 kohm. A point whose inductance no spiral reaches, or whose current the stack can't carry, fails its trial at once, without a simulation.

Score
-----

At the three corners of signoff/lna.toml each binding row must hold a design reserve beyond its limit, because the layout will take some of it back. At the crossings the limits alone apply. The reserve is a setting of the search (Settings.reserve), printed in the header of every sizes file it writes, and never a limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Reserve at typical, slow_hot and fast_cold
   * - s21_db
     - 0.5 dB
   * - nf_db
     - 0.2 dB
   * - s11_db
     - 1 dB
   * - rejection_db
     - 1 dB
   * - idd_ma
     - 0.3 mA
   * - k_min
     - 0.05

Each trial's shortfall is the sum, over the ranked rows and every corner, of how far the figure misses its limit plus reserve, counted as a fraction of the row's larger limit (so 1.2 dB of S21 and 0.1 of K both count 0.1). A candidate that misses is still ranked by how far it misses. mu_min is judged pass or fail and never ranked, because mu at 0.1 GHz is 1/\|S22\| through the output DC block and sits a few 1e-5 above 1 on every design.

Among candidates with no shortfall, the least total spiral area wins, which is the sum of the squares of the spirals' markers. The value that TPE lowers is the shortfall, or with no shortfall the area less a ceiling that no set of drawable spirals reaches, so that every candidate with no shortfall ranks above every one with some.

Two constraints steer TPE away from a trial, and a trial that breaks either is never written: the least net conductance into x over all ten corners must be at least 0.1 mS (beisize/checks/nodex.py), and mu_min must be met at every corner. Of the trials that hold both, the one of least shortfall, then least area, then lowest number wins. A trial whose sizes, xschem, ngspice or bench files fail is marked failed in the study with its message, and it never counts as a pass or a zero.

Start-up on the finalists
-------------------------

The start-up bench (benches/startup.sp) runs a 100 ns transient, too slow for every trial. Once the study ends, the five best-ranked trials run it at every corner of both configurations in that order, and the first whose ring_mv meets its row at every corner is written. A finalist whose bench fails, whose bias has not settled when the input steps, or whose ring_mv is above 1 mV is passed over, and its line in the sizes header says why. When none of the five passes, nothing is written.

Rerunning it
------------

You rerun the search with

    make optimise JOBS=7

It builds the tables and the spiral model if they are out of date, and runs seven studies. The first searches the whole space from the first cut on the schematic (seed 1, 3000 trials) and writes design/search/stage1.toml. The second searches within a factor of 1.25 of that file's point, still on the schematic (seed 2, 1500 trials), and writes design/search/stage2.toml. `make optimise-parasitics` then runs the last five, each over the parasitics of the layout of the sizes that it starts from:

.. list-table::
   :header-rows: 1

   * - Study
     - Starts from
     - Extraction carried
     - Within
     - Seed, trials
     - Writes
   * - third
     - design/search/stage2.toml
     - build/optimise_layout
     - 1.25 times
     - 3, 1200
     - design/search/stage3.toml
   * - fourth
     - design/search/stage3.toml
     - build/optimise_layout3
     - 1.5 times
     - 4, 1200
     - design/search/stage4.toml
   * - fifth
     - design/search/stage4.toml
     - build/optimise_layout4
     - 1.25 times
     - 5, 1200
     - design/search/stage5.toml
   * - sixth
     - design/search/stage5.toml
     - build/optimise_layout5
     - 1.1 times
     - 6, 600
     - design/search/stage6.toml
   * - seventh
     - design/search/stage6.toml
     - build/optimise_layout6
     - 1.25 times
     - 7, 1200
     - design/lna_sizes.toml, and xschem/lna.sch rendered from it

Each extraction is lna_extracted_inductive.spice in its folder, with the feeds' inductance and the spirals' mutuals. The committed design/search/stage3.toml and design/search/stage4.toml were searched before the extraction wrote the spirals' mutuals, so the extractions that their headers name had none. The fifth, sixth and seventh studies carried them. `make optimise-parasitics` then reruns the W2 sweep (`make sweep-w2`). When the sweep moves the committed M2 count or the count of least K, you change the counts named in the M2 fault patches to match (the faults page). Each file's header names its command, seed and trial count, the reserve, the parasitics that its trials carried, the best trial, its figures at each corner, the finalists' start-up runs and its point. You then run `make lna`, `signoff run signoff/lna.toml` and `signoff run signoff/lna_crossings.toml`.

A trial that carries parasitics is the extracted netlist with every device sized as the trial sizes it (beisize/parasitics.py). The wiring, pad, gate and feed parasitics and the spirals' mutual inductance stay as the extraction found them, the spirals' plate and crossing capacitance follows the trial's geometry, the junction areas of each transistor follow its width, and the Cbs plates are placed again on the extracted nodes in the trial's count. The netlist carried is the extraction that keeps the feeds' L and K and the spirals' mutuals (the extraction page). Sizes that move a spiral by much also move the feeds, so the committed sizes are drawn and extracted again before signoff judges them.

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
   * - --parasitics NETLIST
     - an extracted netlist whose parasitics every trial carries

With -j 1 a study is repeatable: the same seed and trial count give the same best trial (tests/test_optimise.py). With several workers each worker seeds its sampler with the seed plus its index, and the order in which trials finish depends on the machine, so the best trial can differ between runs. The committed sizes came from the commands of `make optimise`, run with -j 6 for the first and -j 7 for the others, as the header of each file names them.

Results of the committed search
-------------------------------

The studies ran on this machine with one ngspice thread a worker, and each trial ran the three benches at every corner of both configurations, nine corners up to the sixth study and ten in the seventh, which added ss_cold_wcs. The time per trial is the study's wall time over its trials, so it counts the workers' overlap and the trials that failed at once on their sizes. The rows of the fifth, sixth and seventh studies are read from their journals (build/optimise5, build/optimise6 and build/optimise7) with the report function of beisize/optimise.py, and their wall time runs from the first trial's start to the last trial's end. The journals of the third and fourth studies are not kept on this machine, so they have no row here, and their headers give their best trials.

.. list-table::
   :header-rows: 1

   * - Study
     - Trials (failed)
     - Workers
     - Wall time
     - Time per trial
     - First trial with no shortfall
     - Best trial
   * - stage 1, whole space from the first cut, seed 1
     - 3000 (239)
     - 6
     - 3197 s
     - 1.07 s
     - none
     - 2831, summed shortfall 0.0421
   * - stage 2, within 1.25 times of stage 1, seed 2
     - 1500 (12)
     - 7
     - 1469 s
     - 0.98 s
     - 370th
     - 1483, no shortfall, 0.3169 mm2 of spirals
   * - stage 5, within 1.25 times of stage 4 over the parasitics of its layout, seed 5
     - 1200 (212)
     - 7
     - 2305 s
     - 1.92 s
     - 237th
     - 1160, no shortfall, 0.3517 mm2 of spirals
   * - stage 6, within 1.1 times of stage 5 over the parasitics of its layout, seed 6
     - 600 (53)
     - 7
     - 1436 s
     - 2.39 s
     - 73rd
     - 599, no shortfall, 0.3309 mm2 of spirals
   * - stage 7, within 1.25 times of stage 6 over the parasitics of its layout, seed 7
     - 1200 (6)
     - 7
     - 5242 s
     - 4.37 s
     - 158th
     - 1164, no shortfall, 0.3171 mm2 of spirals

Stage 1 fell short of the reserve but met every limit at all nine corners. Its best trial missed the reserve at slow_hot by 0.17 dB of S21 (12.33 dB) and 0.11 dB of NF (3.913 dB). Stage 2 started from it, met every row with its reserve at the three corners of the specification and every limit at the crossings from its 370th trial, and then spent the rest of its trials on the spiral area. Its best trial passed the start-up bench at every corner as the first finalist (ring_mv at most 0.0174 mV). Its figures on the schematic are in doc/lna.rst (Results on the schematic). Stages 5, 6 and 7 had no shortfall over the parasitics that they carried from their 237th, 73rd and 158th trials on, and spent the rest on the spiral area. The seventh study's best trial, the committed sizes, passed the start-up bench at every corner as the first finalist (ring_mv at most 0.00206 mV, from its header), and their figures after extraction are in doc/lna.rst (After extraction).

Stage 1 started from the first cut of commit f403fbe. The first cut was then sized again with the output trap's own elements in the stage run of the loaded M2, in place of one capacitance for Cout and the trap, which moved its Lg, Ls, C2, L1 and C1 but left Cin and Mb, the only elements that the search takes from it, as they were. A rerun of `make optimise` starts its first study from the new file.

One attempt fell short before these and is not kept. It searched each spiral's turns directly, from 1 to 4. In its first 60 s (2432 trials on 6 workers) only 9 trials finished with figures, because most turn counts can't reach the inductance that the match asks for, and TPE learns nothing from a failed trial, so it went on sampling at random. It was stopped, and the turns are now searched as the turns above the fewest that reach the inductance.

Sampler benchmark
-----------------

`make bench-optimiser` runs the first study twice from the first cut, once with TPE and once with optuna's random sampler, with the same seed and trial budget (SEED = 1, BENCH_TRIALS = 600, -j JOBS), and prints for each the trials run up to the first candidate with no shortfall that holds the node-x margin and mu, and the least summed shortfall. Its logs go to build/bench-optimiser, and it exits non-zero when either study fails. This is a benchmark, not a test, and CI does not run it.

The recorded run is `make bench-optimiser JOBS=6` (SEED = 1, 600 trials for each sampler, 6 workers), made on the code of commit 7a462f4, which searched the three corners of the specification alone with a worst-margin score and had no output trap. It has not been run again on today's search, whose report lines name the trials to the first candidate with no shortfall and the least summed shortfall. The lines of that run, recomputed from the two study journals with the report function of commit f78c977, are:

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
