Long runs
=========

Three sets of runs take too long for CI and stay in make targets. The first
two use the block decks on the schematic netlists in ``build/cells``, through
``scripts/block_sim``, and run on no extracted layout. The third runs the ac
bench with the drawn blocks extracted.

Largest swing at 1 % THD
------------------------

You run::

    make swing_max

which calls ``scripts/swing_max``. At each corner, with the supply at
1.08 V, it raises the output's peak in steps of 40 mV and runs
``benches/blocks/swing_sweep.sp``. The deck sizes the 1 kHz photocurrent sine
for that peak, lets the output settle under it for 81 ms as the ``swing``
bench does, and keeps the last five periods. The script stops a corner at the
first peak whose THD passes 1 %. The run took about 6 minutes on 3 workers.

.. list-table:: Output swing against THD at 1.08 V
   :header-rows: 1

   * - Corner
     - Largest swing held (mVpp)
     - THD there (%)
     - First swing over 1 % (mVpp)
     - THD there (%)
   * - tt (1.08 V, 27 °C)
     - 567
     - 0.86
     - 639
     - 1.74
   * - ss_cold
     - 566
     - 0.66
     - 641
     - 1.08
   * - ff_hot (1.08 V, 70 °C)
     - 402
     - 0.54
     - 480
     - 1.03

The specification's swing row needs 300 mVpp at 1 % THD, so every corner
holds it with at least 100 mV to spare. The sweep is coarse, and the largest
swing at exactly 1 % lies between the two columns. At ff_hot AO itself sets
the limit. A scratch copy of the deck that also keeps AO, with 2.3 nA of DC
light, read 0.97 % at AO for 537 mVpp and 0.98 % at OUT for 475 mVpp
(schematic). At the rows' own 320 mVpp the THD is 0.39, 0.47 and 0.38 % here
(tt, ss_cold, ff_hot, schematic), and
0.35, 0.44 and 0.35 % in the signoff run with the core extracted.

Recovery at the crossings
-------------------------

You run::

    make recovery_crossings

which calls ``scripts/recovery_crossings``. It runs
``benches/blocks/recovery_cells.sp``, the ``recovery`` bench on the schematic
cells, at the three corners and at the six crossings of
``doc/crossings.rst``. Each run powers the circuit up with a 10 µs ramp from
0 V and then, from the operating point, steps the light from 0 to 10 nA. It
prints the time until OUT stays within 5 mV of its final level, and a run
ends at 200 ms, so 200 ms (power-up) and 199 ms (light step, which starts at
1 ms) mean that OUT had not settled. The run took 1 min 35 s on 4 workers.

The table below was made before the input bias current was halved and the
SETTLE input was added, and the target was not rerun since. For the circuit
as it is, the recovery bench of the signoff run gives 26, 76 and 39 ms after
power-up with SETTLE held for 2 ms, and 146, 171 and 75 ms after the light
step, at tt, ss_cold and ff_hot, with the core extracted.

.. list-table:: Recovery time (ms)
   :header-rows: 1

   * - Corner
     - After power-up
     - After a 10 nA light step
   * - tt
     - 200, not settled
     - 199, not settled
   * - ss_cold
     - 200, not settled
     - 199, not settled
   * - ff_hot
     - 160
     - 85
   * - ss_hot
     - 200, not settled
     - 199, not settled
   * - ff_cold
     - 200, not settled
     - 173
   * - tt_cold
     - 200, not settled
     - 199, not settled
   * - tt_hot
     - 75
     - 174
   * - ss_bcs
     - 200, not settled
     - 154
   * - ff_wcs
     - 200, not settled
     - 135

The project's rows hold both times to 100 ms, and they are missed at almost
every corner and crossing. After power-up the OTA rails and the
pseudo-resistor stack carries only about 15 pA to bring FB back, and after a
light step the same current limits FB's slew. The rows are pending with three
recorded attempts in ``doc/attempts``. The signoff run gives the same picture
with the drawn blocks extracted (200, 200 and 141 ms after power-up, 178, 199
and 77 ms after the light step, at tt, ss_cold and ff_hot).

Operating points of the mismatch samples
----------------------------------------

You run::

    make op_mismatch

which calls ``scripts/op_mismatch``. It runs the ac bench at ss_cold with
``signoff sim``, which takes the nominal case and the 8 fixed-seed mismatch
samples with cgstage, ota and capfb extracted, and prints each run's FB − DL
at its operating point and whether every operating point of the run
converged without the transient fallback. The run after the warm start gave:

.. list-table::
   :header-rows: 1

   * - Run
     - FB − DL (mV)
     - Converged
   * - nominal
     - 0.112
     - yes
   * - sample 1
     - −2.529
     - yes
   * - sample 2
     - 3.750
     - yes
   * - sample 3
     - 9.205
     - yes
   * - sample 4
     - −2.593
     - yes
   * - sample 5
     - 1.624
     - yes
   * - sample 6
     - 10.635
     - yes
   * - sample 7
     - 8.948
     - yes
   * - sample 8
     - −0.314
     - yes

Every operating point converged in its first Newton iteration, from the
nodesets of the warm start. Before it, with gmin and source stepping from a
cold start, sample 3 fell back to a transient operating point with FB 368 mV
above DL and read Zt as 2.4e-4 MΩ.
