CI times
========

CI must end within 60 minutes on a machine with 2 cores. The times below were taken on a clean clone with an empty HOME, with every process held to two cores by ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - wall time
   * - ``bash .ci/run`` (build with the sizing report, fourteen drawn cells and the xschem netlists, 874 own tests with the amplifier's size, operating-point and supply-sweep checks, both sign-off runs, the LDO on its schematic with 240 accuracy samples and two faults)
     - d75fa5f
     - 1056 s
   * - build and own tests, the part of the same ``bash .ci/run`` from its start to the tests' summary
     - d75fa5f
     - 699 s
   * - ``bash .ci/run`` (build with the sizing report and fourteen drawn cells, 771 own tests with the structure checks and rule scripts of every cell and one run of the kit's deck on the rule twins, both sign-off runs with fourteen drawn primitives, 240 pair and ladder samples and five primitive faults)
     - 1395995
     - 952 s
   * - build and own tests, the part of the same ``bash .ci/run`` from its start to the tests' summary
     - 1395995
     - 780 s
   * - ``bash .ci/run`` (as above with a run of the kit's deck for each of the eleven rule twins)
     - fb6aa51
     - 1072 s
   * - build and own tests, the part of the same run from its start to the tests' summary
     - fb6aa51
     - 885 s
   * - ``bash .ci/run`` (build with the sizing report, its step model and three device decks at a time on one thread each, and the pictures, 570 own tests with the planted designs run only in the corner and part their tests need, both sign-off runs with ten drawn primitives, 120 pair samples and four primitive faults)
     - 93acf07
     - 773 s
   * - build and own tests, the part of the same ``bash .ci/run`` from its start to the tests' summary
     - 93acf07
     - 682 s
   * - ``bash .ci/run`` (as above with two device decks at a time, and the ringing ``cc2`` copy running all its load steps at fast_cold and 3.3 V)
     - fea59e4
     - 959 s
   * - build and own tests, the part of the same run from its start to the tests' summary
     - fea59e4
     - 881 s
   * - ``bash .ci/run`` (build with the sizing report and its step model, and the pictures, 470 own tests with five whole sizing runs of planted designs, the step model's second simulation and hand checks, both sign-off runs with ten drawn primitives, 120 pair samples and four primitive faults)
     - a3ac407
     - 1135 s
   * - ``bash .ci/run`` (build with the sizing report and the pictures, 436 own tests with four sizing runs of planted designs and the balance's second simulation, both sign-off runs with ten drawn primitives, 120 pair samples and four primitive faults)
     - 67c34d7
     - 215 s
   * - ``bash .ci/run`` (build with the sizing report and the pictures, 430 own tests with four sizing runs of planted designs, both sign-off runs with ten drawn primitives, 120 pair samples and four primitive faults)
     - d7a3bfc
     - 229 s
   * - ``bash .ci/run`` (build with the sizing report and the pictures, 400 own tests with two whole sizing runs of a planted design, both sign-off runs with ten drawn primitives, 120 pair samples and four primitive faults)
     - 607e023
     - 186 s
   * - ``bash .ci/run`` (build with the sizing report and the pictures, 367 own tests, both sign-off runs with ten drawn primitives, 120 pair samples and four primitive faults)
     - 47ac9d9
     - 242 s
   * - ``bash .ci/run`` (build with the sizing report, 204 own tests, both sign-off runs with three primitive faults)
     - 3bd40e0
     - 97 s
   * - ``bash .ci/run`` (build, 167 own tests, both sign-off runs with three primitive faults)
     - 3cd6a76
     - 68 s
   * - ``signoff run signoff/primitives.toml`` (four drawn cells, two rows at three corners, one fault)
     - 646aa50
     - 23 s
   * - ``signoff run signoff/ldo.toml`` (no bench or layout yet)
     - 646aa50
     - 0.7 s

The wall time of every test case is in ``build/tests/times.txt`` after a run. At 1395995 the build took 351 s and the tests 429 s, of which the structure checks take 83 s and the rule scripts 43 s, and ``signoff run signoff/primitives.toml`` took 110 s for its rows (40 ladder samples at each corner among them) and 61 s for its five faults. At 93acf07 the slowest are the second simulation of the step model (34 s), the ringing ``cc2`` copy (22 s) and the loop of the ``cc`` 0.2 pF copy (19 s), and the build spends 5 min 18 s on the sizing report with its device decks. The build took 6 min 1 s at ce4409d and 7 min 4 s at fea59e4 with the same build sources, so a time can vary by about 15 % from run to run on this machine.

The LDO's own run is not timed yet, because it has no bench. Its first extracted ``loadstep`` run and one Monte Carlo sample will be timed and scaled by the run count before more is added.
