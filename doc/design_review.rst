Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the requirements and the plan, and worked concrete cases through it at the worst corner. Each fault below was shown with a failing case, and the fix is now part of the design. The last column names the run that covers it and its status in the present schematic view.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - R1
     - High
     - The control entered the amplitude DDA directly while the sensed level passed the filter pole, so the step response had a zero. At a 60 degree margin it overshot by 14% at tt and 23% at ss_cold.
     - The control passes ``lpf_c``, a copy of the sense filter, before pair c of ``dda_i``. The crossover is held at most 0.46 of the filter pole. Overshoot is taken against the step.
     - ``drive.overshoot_pct`` (overshoot row) at every corner. Not yet run on the whole driver.
   * - R2
     - High
     - Squarer gain follows mobility, so the crossover spread 2.2 to 1 and 1% settling took 108 us at ff_hot. The DDA outputs also had to slew 2.25 V from 0 V at enable.
     - The DDA pairs are degenerated with res_high_po, so the crossover follows Gm/C of passives. The DDA common-mode loop brings its outputs to vcm within 5 us of enable.
     - ``drive.settle_us`` (settle row) and ``drive.dda_cm_us`` at every corner. Not yet run on the whole driver.
   * - R3
     - High
     - Two 250 kohm filter legs a node into grounded capacitors gave 98 kohm of output impedance at ff_hot with wiring, and averaging the in-phase filters joined the two output sides.
     - Filter legs of 1 Mohm with one capacitor across each filter. No filter joins the two sides, because ``dda`` has three pairs and sums the resistors itself.
     - ``smallsig.zout_kohm`` (zout_1m row) in the schematic view. Not yet run on the whole driver.
   * - R4
     - Medium
     - In the non-overlap gap the demodulator outputs floated and kept the old sign, which moved the quadrature reference by half the gap.
     - Each ``chop`` shorts its outputs in the gap from a gap phase that ``clkbuf`` makes.
     - ``chop.edge_ns`` (clkbuf and chop into their filters) at tt and ss_cold, ``phase.delay_deg`` and ``testmode.error_deg``. Not yet run on the whole driver.
   * - R5
     - Medium
     - The plan let 3% of 2f ripple through at 100 kHz, which moves the fundamental by 0.6% and takes flatness to 1.3%.
     - Ripple is budgeted by its effect on the fundamental, and flatness comes from the Fourier fundamental over whole periods.
     - ``flat.flatness_pct`` (flatness row) at every corner. Not yet run on the whole driver.
   * - R6
     - High
     - A control voltage fixed at tt gives 451 uA at ss_cold and 561 uA at ff_hot, while every row is held at 500 uA.
     - Every bench sets the control for 500 uA from a replica ``rsense`` measured in its own operating point.
     - function_tt and function rows (``drive.iout_ua``). Not yet run on the whole driver.
   * - R7
     - High on 2 cores
     - Eight mismatch samples and long runs at 5 MHz put CI at up to 148 minutes on 2 cores.
     - Only drive starts from enable. Phase, flat, smallsig and testmode start from ``.ic`` values of the filter and DDA outputs computed from the design equations (``benches/operating.spice``).
     - CPU time of each bench at tt in the README. Not yet run on the whole driver.
   * - R8
     - Medium
     - ``.ac`` and ``.noise`` recompute the operating point, where the DDAs rail at a zero crossing, a static demodulator passes the peak instead of its 2/pi average, and a fully-on switch gives negative noise.
     - smallsig holds the drive at its peak and at 20% with the in-phase clocks static, the control scaled by pi/2 and ``dda_q`` in test-mode reset, and fails unless the held x is within 2% of the running x.
     - ``smallsig.x_error_pct`` and the run's own failure, zout_1m and noise_1m rows. Not yet run on the whole driver.
   * - R9
     - Medium
     - With a 5 kHz quadrature crossover, 0.62 degrees of a 6 degree error remained at 80 us, most of the model's tolerance.
     - Quadrature crossover at least 8 kHz, and phase, flat and testmode read their figures only when two windows 10 us apart agree within 0.03 degrees and 0.1%.
     - The window check in ``mysdra.post`` fails the run otherwise. Not yet run on the whole driver.
