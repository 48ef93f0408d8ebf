CI times
========

CI must end within 60 minutes on a machine with 2 cores. The times below were taken on a clean clone with an empty HOME, with every process held to two cores by ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - wall time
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

The LDO's own run is not timed yet, because it has no bench. Its first extracted ``loadstep`` run and one Monte Carlo sample will be timed and scaled by the run count before more is added.
