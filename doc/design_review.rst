Design review
=============

imsep fits four BSIM-CMG parameters (PHIG, U0, XL and EOT) to the ASAP7 FF and SS
model cards, separates die-to-die from within-die variation with matching circuits,
and writes NLDM and LVF Liberty for seven combinational cells in R, L and SL. Every
number comes from our own ngspice runs of the kit's model cards and cell netlists.

Only part of this is built so far. We have the shared layer (the runner, cache and pool of
``imsep/spice.py`` and ``imsep/pool.py``, and the kit netlist conversion of ``imsep/kit.py``),
stage 1, the corner extraction (``imsep/corners/`` and the corner cards in ``models/``), stage 2,
the matching circuits and the separation (``imsep/variation/`` and ``models/sigmas.toml``), and
of stage 3 the cells and arcs, NLDM characterisation with cell-centre point insertion, internal
energy and leakage, and the Liberty writer (``imsep/cells/``). They cover INVx1, BUFx8 and
AOI22xp5 in R, L and SL at tt_25c and tt_125c. CI runs signoff, fits stage 1 for R afresh,
simulates and separates the R populations and rebuilds the AO group in R at tt_25c. LVF, the
rings, timed paths and the Yosys mapping are not built yet, so a finding that belongs to one of
them names the open row of ``signoff/pending`` that stands for it until the part lands. The
sections below name modules by the paths they had when each review was made.


First review
------------

The first design review of the plan gave thirteen findings. The table keeps each one
with the fix now in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first plan committed LVF for all 21 cells while CI built it for two.
       Signoff's rebuilt check compares whole Liberty groups, ``ocv_`` groups
       included, so no landing could ever pass it.
     - high
     - Libraries are split by group as the kit splits its own (INVBUF, AO, OA,
       SIMPLE). CI rebuilds whole files only, the AO group in R at both corners,
       and ``[[rebuilt]]`` names just those files. The locked corners still read
       every committed library.
     - Signoff's rebuilt item on every CI run. The LVF part of the AO rebuild
       waits for ``imsep:spec:lvf_sigma``.
   * - R2
     - With only the mirror and the hysteresis stage, a one-sigma U0 or XL shift
       moves the 10 nA mirror by less than 1 mV against about 15 mV for PHIG. U0
       and XL then sit under the sampling error of a 100-die variance, and a
       die-to-die PHIG of about 2 mV is lost in the within-die spread.
     - high
     - A linear-region pair and a reference device were added. Each die carries K
       copies of every structure, K is chosen from the predicted estimator spread,
       and population draws are whitened. The per-copy solve of this fix is itself
       biased (case 2 of the second review), so stage 2 must fit variances instead.
     - Open rows ``imsep:spec:wid_recovery`` and ``imsep:spec:d2d_recovery``.
   * - R3
     - Flipping the PHIG, U0 or XL column of the sign table pushed both deltas of
       that parameter to zero while the replay still met FF and SS. The planned
       fast-to-slow split then divided zero by zero and crashed or gave NaN.
       Flipping EOT failed ``corner_replay`` rather than the row it was aimed at.
     - high
     - Stage 2 no longer reads stage 1, which removes the split and its division.
       A zero delta is a result, and every worst fails on NaN. The fault is built
       for each of the four columns and aimed at ``corner_replay``, and a listed
       miss gives each column's figures and states that no stage-2 or stage-3
       row catches it.
     - The ``[[fault]]`` entry with ``tests/faults/sign_column_eot.patch``, which
       took ``corner_replay`` to 20.78%. With all eight figures in the fit, the
       flipped XL and PHIG columns failed it too (8.29% and 7.41%), and the U0
       column passed it at 4.74%, which ``miss:fault:sign_column_flipped`` keeps.
       ``corners.worst`` fails on NaN (``tests/test_corners.py``), and a fit with
       every delta at zero is written and replayed in the same file.
   * - R4
     - At 125 C the SLVT devices leak 21 nA (n) and 47 nA (p) at zero gate bias,
       more than the 10 nA mirror current. A population with no within-die
       variation then shows 23 to 77% of the die-to-die sigma as within-die.
     - high
     - Stage 2 runs at TT, 25 C only and declares ``no_corners``. Each bench checks
       its own operating point (leakage at most Iin/10, every abs(Vds) at least
       4 kT/q) and fails by name where it does not hold.
     - Open row ``imsep:spec:zero_wid``, with the planned operating-point test on
       SLVT at 125 C that must fail.
   * - R5
     - The RMS over an arc class is dominated by the two 46.08 fF points, so a
       sensitivity sigma 24 times the Monte Carlo value at 5 ps and 0.72 fF still
       passed.
     - medium
     - Each reference point is judged on its own against 15% or 0.3 ps, and a class
       takes its worst point over its allowance.
     - Open row ``imsep:spec:lvf_sigma``, with the planned unit case of one bad
       small point.
   * - R6
     - The first plan's CI needed about 3.5 hours on 2 cores. NLDM for 21 cells at
       two corners took 122 minutes of it and LVF for two cells another 63.
     - high
     - CI rebuilds only the AO group in R. LVF uses a 4 by 4 subset of the index and
       the side state that sets each point, and FAx1 must come down to about 0.5 s
       a transient.
     - The wall time that ``make test`` prints for each part in CI. The LVF budget
       waits for ``imsep:spec:lvf_sigma`` and ``planned:lvf:every_cell``, and the
       FAx1 target for the ``imsep:liberty:FAx1_ASAP7_75t_{R,L,SL}/*/present``
       rows.
   * - R7
     - A sigma from 100 samples has a standard error of 7.1%, and a one-sided
       one-sigma step biased AOI22xp5 by about 3.5%. A perfect method would still
       have failed some release class with a chance of 77 to 96%, and a ring with
       42%.
     - high
     - Monte Carlo draws are whitened, and the sensitivity step is a quarter sigma
       that a time-step test resolves to 1%.
     - Open rows ``imsep:spec:lvf_sigma`` and ``imsep:spec:ring_sigma``.
   * - R8
     - With Ion, Vth, gm and gds alone, the nfet R SS fit has a condition number
       near 50. Fits that both pass disagree on U0 by half, and plain least squares
       stops at 5.4% (n) and 6.0% (p) from some starts.
     - medium
     - Idlin and subthreshold swing join the fit figures, the fit starts from a
       fixed set of points and keeps the best worst error, and the report gives the
       spread of the deltas over the passing starts.
     - ``corner_replay`` (3.31% in ``reports/corners.md``), the test that two of
       the starts reach the same nfet R deltas, and the report's spread. Every
       one of the eight starts of every fit came within 5%, and the widest spread
       was 0.29 points of U0 (pmos_slvt FF, 3.21 to 3.50%).
   * - R9
     - INVx1 R at 25 C between 80 and 160 ps and 2.88 and 5.76 fF. The two edge
       midpoints missed by 1.53% and 1.27%, and the errors add to 2.79% at the cell
       centre, which is where signoff samples.
     - medium
     - Every cell centre is simulated, and a point is inserted on both axes where
       bilinear interpolation misses the centre by more than 2.5% or 1 ps
       (``imsep/nldm.py``).
     - The unit tests of the insertion rule in ``tests/test_nldm.py`` and signoff's
       between-point arcs items.
   * - R10
     - Several stage-1 deltas were not identified. The pfet U0 of R and L fits best
       against its fast direction (-12.1% at FF), nmos SLVT wants XL slower at FF,
       and the nmos R FF fit still passes with PHIG, U0 or XL held at zero.
     - high
     - Gate capacitance and Ion at 40 nm join the fit figures, the report gives the
       condition number, a delta on its bound is reported as zero and accepted, and
       the planted die-to-die sigmas are fixed test inputs above zero.
     - ``reports/corners.md``, which gives the condition number of every fit (4.0
       to 21, the pfet SS fits the highest). The pfet U0 deltas of R and L sit at
       zero at both corners and of SL at SS, as this finding expected, and the
       planted sigmas wait for stage 2 under ``imsep:spec:d2d_recovery``.
   * - R11
     - With one diode per die, within-die PHIG is 94% of the variance of Vgs at
       10 nA and die-to-die PHIG 1.5%, so a 100-die variance cannot resolve the
       die-to-die term. A linearised run failed in every one of 300 seeds.
     - high
     - Each die carries K copies, the die-to-die solve uses per-die averages of the
       reference device at 20 and 40 nm with Newton steps, and K comes from the
       predicted spread.
     - Open row ``imsep:spec:d2d_recovery``.
   * - R12
     - FAx1 R at tt_25c with B = 1 and CI = 0 failed gmin and source stepping and
       had not returned after 120 s. A shunt on every node converged but would
       swamp the leakage being measured.
     - high
     - Partly built. Every run is bounded by ngspice's iteration counts (``itl1``,
       ``itl2``, ``itl4``, ``itl6``, ``gminsteps``, ``srcsteps``), so it fails instead
       of hanging. Arc decks set ``.nodeset`` on every node whose level a
       switch-level pass over the cell's transistors gives. We found that a free
       operating point of FAx1 can also converge falsely (A0 B0 CI1 in R gave
       supply currents from -1.7 nA to 0.3 nA as the solver's options changed), so
       leakage holds the logic state with ``.ic``, lets floating stack nodes settle
       for 5 us and fails if the supply current still drifts by more than 1%.
     - ``tests/test_operating_points.py`` settles every input state of all seven
       cells, FAx1 included, in R, L and SL at both corners, and shows that the
       free operating point of FAx1 fails within its iteration counts. The same
       file starts every FAx1 R arc deck at both corners: 33 of 36 start at
       tt_25c and all 36 at tt_125c, and the three that start from A = B = CI = 1
       stand as ``miss:start:FAx1_ASAP7_75t_R/tt_25c/A1_B1_CI1``. FAx1 is not
       characterised yet (``imsep:liberty:FAx1_ASAP7_75t_{R,L,SL}/*/present``).
   * - R13
     - A 4-bit ripple-carry adder could not be mapped onto the seven R cells with
       ``abc -liberty``. ABC asserts, and the older mapper finds no two-input NAND,
       NOR, AND or OR.
     - high
     - Map with ``abc -g`` to simple gates, then ``techmap`` onto the written cells.
       The first fix made NAND2 and NOR2 from AOI22xp5 with tied inputs, which case 3
       of the second review shows to be 40 to 49% faster than the arc, so
       ``synth/`` must switch one pin per signal.
     - Open rows ``planned:paths:yosys_map`` and ``planned:paths:timed``.


Second review (issue 5)
-----------------------

Issue 5 raised four cases found by reading the plan, with nothing simulated. For each
we ran the shortest simulation or calculation that shows whether it holds. All four
hold. None can be fixed in code yet, because the parts they concern are not built, so
each ends in a rule that the part must follow when it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 28 50 16

   * - Case
     - The case
     - What we ran and what it showed
     - Status
   * - 1
     - CI judges ``lvf_sigma`` on AOI22xp5 R alone and ``ring_sigma`` on R at 11
       and 21 stages, and signoff's arcs check skips ``ocv_`` groups. A wrong sigma
       table of any other cell, or a wrong ring prediction, could therefore ship
       with SIGNOFF PASS.
     - A count from ``config/cells.toml`` and the design's timing groups. CI's Monte
       Carlo reference reaches 16 of the 312 sigma tables of a release (5.1%), 4 of
       84 arc classes and 2 of 9 rings. From the design's per-transient costs, a
       reference for every cell of one flavour would take about 12,900
       core-seconds (27 minutes on 8 cores) at FAx1's present 2.13 s, or 5,600
       (12 minutes) at its 0.5 s target. Nothing was simulated.
     - not built yet
   * - 2
     - The within-die solve treats observables of different transistor pairs (PHIG
       from the mirror, U0 from the linear-region pair) as one parameter
       difference, so the linear pair's own PHIG mismatch is read as U0.
     - ngspice on one nmos_rvt device. 15 mV of PHIG moves Idlin by 1.9% and 3% of
       U0 by 1.2%, not 3% each as the case assumed, and the overdrive is 0.40 V.
       The PHIG term is thus 1.6 times the U0 term, so the bias is worse than
       claimed. A linear Monte Carlo of the planned solve extracts a U0 sigma of
       8.0% against the planted 3% (2.67 times, 167% high), and 7.3% when no U0
       mismatch is planted at all. A variance fit recovers 3.01%.
     - not built yet
   * - 3
     - NAND2 and NOR2 made from AOI22xp5 with tied inputs switch two devices of one
       network at once, while each Liberty arc was characterised with one input
       switching, so timed paths through them cannot meet the 10% gate.
     - ngspice transients of the kit's AOI22xp5 R netlist at 20 ps. The tied NAND2
       falls in 16.5 ps against the arc's 28.0 ps at 2.88 fF (ratio 0.59) and in
       146.5 against 287.7 ps at 46.08 fF (0.51). The tied NOR2 rises in 20.4
       against 36.2 ps (0.56) and 192.7 against 380.1 ps (0.51). Where two series
       devices switch, the tied cell is up to 7.1% slower than the arc. With one
       pin per signal, every delay lies within 1.7% of its arc.
     - not built yet
   * - 4
     - For equal die-to-die and within-die parameter sigmas, the within-die part of
       an N-stage ring is 1/sqrt(N) of the die-to-die part. ``ring_sigma`` at 20%
       then passes with the within-die prediction left out or doubled.
     - Closed form and a linear Monte Carlo in numpy. At 11 stages the total is
       1.044 times the die-to-die part, so leaving out the within-die term moves the
       prediction by -4.3% and doubling its sigma by +11.8%, both within 20%. The
       check stays blind to either while the within-die sigma is below 2.49 (left
       out) or 1.38 (doubled) times the die-to-die one.
     - not built yet

The rules below are what each part must follow when it is built. Each stays under the
open row named beside it until then.

.. list-table::
   :header-rows: 1
   :widths: 8 16 56 20

   * - Case
     - Part
     - Rule
     - Open row
   * - 1
     - LVF and rings
     - The release commits the Monte Carlo sigma of every reference point of every
       cell and flavour, and of every ring, each with the digests of its inputs
       (deck text, netlist, model cards, extracted sigmas, the OSDI binary and the
       ngspice version line). The ``lvf`` and ring benches compare every committed
       table and prediction with these entries and fail on a missing or stale one.
       CI reruns the Monte Carlo of its own sample only.
     - ``imsep:spec:lvf_sigma``, ``imsep:spec:ring_sigma``,
       ``planned:lvf:every_cell``
   * - 2
     - Stage 2, within-die solve
     - The within-die variances are fitted to the sample variances and covariances
       of the observables, each modelled as a sum over that structure's own
       transistors. No per-copy solve mixes observables of different structures. K
       is sized from the predicted spread of this fit, and a population with
       within-die PHIG alone must give a U0 sigma near zero.
     - ``imsep:spec:wid_recovery``
   * - 3
     - Mapping in ``synth/``
     - Each signal drives one pin of a mapped cell. NAND2 is AOI22xp5 with A1 = a,
       A2 = b, B1 = 0 and B2 = 1, and NOR2 is AOI22xp5 with A1 = a, A2 = 1, B1 = b
       and B2 = 1. Tied inputs are not used.
     - ``planned:paths:yosys_map``, ``planned:paths:timed``
   * - 4
     - Rings
     - A second Monte Carlo holds the die deltas at zero, and ``ring_sigma`` is the
       worse of the total error and the within-die-only error. The within-die draws
       of that run must be whitened, which takes at least 187 samples at 31 stages
       (186 variables).
     - ``imsep:spec:ring_sigma``


How the cases were run
----------------------

Every simulation here is ngspice-45 in batch mode (``ngspice -b deck.sp``) in a
folder of its own, with ``set num_threads=1`` and the kit's ``bsimcmg.osdi`` loaded
from its ``.spiceinit``. Models are the kit's TT card at 25 C and VDD = 0.7 V. The
calculations use numpy with fixed seeds from ``numpy.random.SeedSequence``.

Case 1
~~~~~~

We counted what CI's Monte Carlo reference reaches against what a release commits,
using the seven cells of ``config/cells.toml``, the design's timing groups (26 a
flavour) and four sigma tables per timing group.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Item
     - Release
     - CI Monte Carlo
   * - Cells
     - 21
     - 1
   * - Sigma tables
     - 312
     - 16
   * - Arc classes
     - 84
     - 4
   * - Rings (flavour and length)
     - 9
     - 2

The cost estimate multiplies 100 samples and five reference points per timing group
by the design's seconds a transient. It is an estimate from those figures, not a
measured run. We did not run signoff on a library with ``ocv_`` groups, since none is
written yet, so the statement that its arcs check skips them rests on the design.

Case 2
~~~~~~

One device (``L=20n nfin=3``, no ``W``) was run on the kit's ``nmos_rvt`` card and on
copies of it with one parameter changed each (PHIG by 15 mV, U0 by 3%, XL by
0.5 nm, up and down). Idlin is the drain current at Vgs = 0.7 V and Vds = 0.05 V from
an operating point. Vgs at 10 nA comes from a DC sweep of the diode-connected device
in 0.5 mV steps, interpolated in log current. The constant-current threshold (100 nA
times Weff/L, which is 1.06 uA at Vds = 0.05 V) is 0.30 V, so the overdrive at 0.7 V
is 0.40 V rather than the 0.5 V of the case.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Card
     - Idlin
     - Vgs at 10 nA
   * - TT
     - 24.76 uA
     - 164.91 mV
   * - PHIG + 15 mV
     - -1.94%
     - +14.63 mV
   * - PHIG - 15 mV
     - +1.83%
     - -14.61 mV
   * - U0 + 3%
     - +1.16%
     - -0.63 mV
   * - U0 - 3%
     - -1.20%
     - +0.66 mV
   * - XL + 0.5 nm
     - -0.72%
     - +0.89 mV
   * - XL - 0.5 nm
     - +0.73%
     - -0.93 mV

As the case says, a higher PHIG raises the nfet's threshold and lowers its current.
From central differences, one sigma of PHIG moves ln(Idlin) by -1.89% and one sigma
of U0 by +1.18%.

The Monte Carlo models the two-structure core of the planned solve. Each copy has a
mirror pair and a linear-region pair, each of two transistors with their own PHIG and
U0 deltas (planted 15 mV and 3%). The observables are the mirror's difference of Vgs
at 10 nA and the linear pair's ln(I1/I2), linearised with the sensitivities above.
The planned solve inverts the 2 by 2 sensitivity matrix for every copy and divides
the sample sigma of the solved differences by sqrt(2). The variance fit solves the two
observables' variances, each twice the sum of squared sensitivity times sigma over
the parameters, for the two within-die variances. XL, die deltas and the hysteresis
stage are left out. We used a million copies, so sampling error is about 0.3% or less.

.. list-table::
   :header-rows: 1
   :widths: 34 26 20 20

   * - Planted within-die
     - Solve
     - PHIG sigma
     - U0 sigma
   * - PHIG 15 mV, U0 3%
     - planned, per copy
     - 16.2 mV
     - 8.01%
   * - PHIG 15 mV, U0 3%
     - variance fit
     - 15.0 mV
     - 3.01%
   * - PHIG 15 mV, U0 none
     - planned, per copy
     - 16.2 mV
     - 7.33%
   * - PHIG 15 mV, U0 none
     - variance fit
     - 15.0 mV
     - 0.26%

The variance fit has its own spread. Over 400 seeds its U0 sigma spreads by 9.7% at
1,000 copies (96% of seeds within 20%) and by 7.1% at 2,000 copies, so three times the
spread stays above 20% until about 2,300 copies. K must be sized for this fit, not for
the per-copy solve.

Case 3
~~~~~~

The subcircuit ``AOI22xp5_ASAP7_75t_R`` and its ``PM_AOI22xp5_ASAP7_75t_R%`` parasitic
subcircuits were taken from ``asap7sc7p5t_28_R.sp``, with device lines renamed to
``NM...`` and ``W=`` dropped, as ``imsep/kit.py`` does. Each input switches on an ideal
straight ramp of 20 ps from 10 to 90%, constant inputs sit at a rail, and ``.nodeset``
gives the starting output level. The delay runs from the input's 50% to the output's
50%, with a maximum step of 0.5 ps. A rerun at 2.88 fF with a 0.1 ps step moved no
delay by more than 0.03%.

The arc value of a pin is the slowest of its three side states, as the writer takes
it. These values agree with the committed ``lib/imsep_AO_R_tt_0p70v_25c.lib`` at 20 ps
within 0.01 ps. For A1 rising, B1B2 = 00 is the slowest side state (28.02 ps against
27.55 and 27.28 ps at 2.88 fF). Where a net drives two pins, the arc column is the
larger of the two pins' arcs, which is what OpenSTA takes. All delays are in ps.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Wiring and event
     - 2.88 fF
     - arc
     - ratio
     - 46.08 fF
     - arc
     - ratio
   * - NAND2 tied, a rises, output falls
     - 16.50
     - 28.02
     - 0.589
     - 146.53
     - 287.70
     - 0.509
   * - NAND2 tied, b rises, output falls
     - 17.38
     - 28.93
     - 0.601
     - 147.47
     - 288.68
     - 0.511
   * - NAND2 tied, a falls, output rises
     - 38.26
     - 36.21
     - 1.057
     - 382.63
     - 380.12
     - 1.007
   * - NAND2 tied, b falls, output rises
     - 36.71
     - 35.69
     - 1.028
     - 381.86
     - 379.83
     - 1.005
   * - NOR2 tied, a falls, output rises
     - 20.40
     - 36.21
     - 0.563
     - 192.68
     - 380.12
     - 0.507
   * - NOR2 tied, b falls, output rises
     - 20.92
     - 36.08
     - 0.580
     - 193.31
     - 380.12
     - 0.509
   * - NOR2 tied, a rises, output falls
     - 30.61
     - 28.93
     - 1.058
     - 290.55
     - 288.68
     - 1.006
   * - NOR2 tied, b rises, output falls
     - 29.65
     - 27.69
     - 1.071
     - 290.09
     - 287.70
     - 1.008
   * - NAND2 one pin, a rises
     - 27.55
     - 28.02
     - 0.983
     - 287.38
     - 287.70
     - 0.999
   * - NAND2 one pin, b rises
     - 28.47
     - 28.93
     - 0.984
     - 288.37
     - 288.68
     - 0.999
   * - NAND2 one pin, a falls
     - 36.21
     - 36.21
     - 1.000
     - 380.12
     - 380.12
     - 1.000
   * - NAND2 one pin, b falls
     - 35.69
     - 35.69
     - 1.000
     - 379.83
     - 379.83
     - 1.000
   * - NOR2 one pin, a falls
     - 36.21
     - 36.21
     - 1.000
     - 380.12
     - 380.12
     - 1.000
   * - NOR2 one pin, b falls
     - 36.08
     - 36.08
     - 1.000
     - 380.12
     - 380.12
     - 1.000
   * - NOR2 one pin, a rises
     - 27.55
     - 28.02
     - 0.983
     - 287.38
     - 287.70
     - 0.999
   * - NOR2 one pin, b rises
     - 26.87
     - 26.87
     - 1.000
     - 286.82
     - 286.82
     - 1.000

The tied NAND2 has A1 = B1 = a and A2 = B2 = b, and the tied NOR2 has A1 = A2 = a and
B1 = B2 = b. The one-pin NAND2 has A1 = a, A2 = b, B1 = 0 and B2 = 1, and the one-pin
NOR2 has A1 = a, A2 = 1, B1 = b and B2 = 1. With one pin per signal every event is one
of the characterised side states, which is why the ratios are 1 or within 1.7% of it.

Case 4
~~~~~~

The linear ring has N stages, each delayed by its own nfet and pfet. Die deltas are
shared by every stage and within-die deltas are drawn per transistor, with equal
sigmas and sensitivities. A Monte Carlo of 200,000 samples gave a within-die to
die-to-die ratio of 0.3015 at 11 stages, equal to 1/sqrt(11), and the closed form
gives the rest of the table. This is the stage-number dependence shown in
"Extraction of Device Variation Using Circuit Variation Analysis", section
"Prediction of ring oscillator variation".

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Stages
     - Total over die-to-die
     - Within-die left out
     - Within-die sigma doubled
     - Within-die variance doubled
     - Left out passes below ratio
     - Doubled passes below ratio
   * - 11
     - 1.0445
     - -4.26%
     - +11.80%
     - +4.08%
     - 2.49
     - 1.38
   * - 21
     - 1.0235
     - -2.30%
     - +6.60%
     - +2.25%
     - 3.44
     - 1.90
   * - 31
     - 1.0160
     - -1.57%
     - +4.58%
     - +1.55%
     - 4.18
     - 2.31

The last two columns give the within-die to die-to-die sigma ratio below which the
20% bound cannot see the fault. The suggested within-die-only Monte Carlo has a cost
of its own. Its per-transistor draws cannot be whitened with 50 samples (66 variables
at 11 stages against 49 degrees of freedom), and an unwhitened sigma from 50 samples
has a standard error of 10.1%, so a perfect prediction misses 20% with a chance of
4.7% for each ring. With 100 samples that chance is 0.48%, and with 200 it is 0.01%.


What was not run
----------------

All four cases were run at TT, 25 C only. Case 1 is a count and a cost estimate, and
no LVF table, Monte Carlo reference or signoff run was involved. Case 2 used the
nmos_rvt card alone, and its Monte Carlo leaves out XL, die deltas, the pfet and the
hysteresis stage, whose sensitivities we did not simulate. Case 3 covers AOI22xp5 in
R at one input slew (20 ps) and two loads, driven by ideal ramps, and no design was
mapped or timed by OpenSTA. Case 4 is arithmetic on a linear ring model, and no ring
was simulated. The scratch decks and scripts of these runs were not committed, so the
figures above stand as recorded here.


Review of the libraries in their users' tools (issue 7)
-------------------------------------------------------

The review of the first libraries ran them in OpenSTA, Yosys and ABC and timed them
against fresh ngspice runs. Four of its findings are repaired here. E2 to E4, E6 and E7
and E10 to E14 concern parts that are not built yet and stay with their open rows.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The stop time of each transient was set from the output alone, so in BUFx8 R at
       tt_125c, 5 ps and 0.72 fF the first stage was still drawing current when the
       integral ended. The supply charge was 2.81 fC against 3.30 fC with four times the
       window for a falling input, and 2.54 against 2.66 fC for a rising one.
     - medium
     - Each point is run again with its window doubled, up to 32 times the first, until
       its supply current has settled, by the rule given below the table. The same point
       then holds 3.30 fC falling and 2.66 fC rising within 1%.
     - ``tests/test_energy_window.py``, which holds every edge of INVx1, BUFx8 and
       AOI22xp5 in R, L and SL at both corners, at 5 ps and the smallest load, to a run
       with four times the chosen window within 1%, and holds the E1 point to 3.30 and
       2.66 fC. ``tests/test_nldm.py`` holds the doubling and the error on a point that
       never settles.
   * - E5
     - BUFx8 SL at 125 C leaks 852 nW with A low and 494 nW with A high. Four times the
       window moved its rise energy by +2.6% with no leakage taken off and by -1.9% with
       the larger state's leakage over the whole window.
     - medium
     - The starting state's leakage is taken off up to the input's 50% crossing and the
       final state's after it, each from the leakage run of that input state.
     - The energy window test, whose cases include BUFx8 SL at tt_125c, a test that
       those two leakages are unequal, hand-worked numbers for the split in
       ``tests/test_nldm.py``, and a second simulation of INVx1 R at 20 ps and 2.88 fF
       with 0 V ammeters on the supply pin and the load, which reads its own leakage
       before and after the edge and agrees within 2% on both edges
       (``tests/test_second_simulation.py``).
   * - E8
     - ``abc -liberty`` stopped on every committed library with ``Assertion
       '!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed`` (status 6),
       because tables with inserted points carried 8 to 11 index points under one 7 by 7
       template.
     - high
     - Every distinct index of a library gets a template of its own size and values
       (``delay_template_7x7``, ``delay_template_7x7_2``, ``delay_template_8x9`` and the
       same for energy), and each table names the template of its own index.
     - ``tests/test_abc.py``, which reads every written library through Yosys's
       ``abc -liberty`` and fails on an assertion or error. A group library with fewer
       than three cell classes is refused by ABC after reading every table, and that
       refusal is allowed. The same test fails on a planted table longer than its
       template, and maps an inverter onto a written library of four cells.
   * - E9
     - Every cell was characterised to 46.08 fF with that ``max_capacitance``, so a BUFx8
       driving 150 fF failed OpenSTA's capacitance check with our library and passed with
       the kit's, and the xp5 cells went to twice the kit's range.
     - medium
     - ``config/cells.toml`` states each cell's ``load_scale``, a fact of the kit, and
       the load index is the kit's x1 index times it (0.36 to 23.04 fF for the xp5 cells,
       5.76 to 368.64 fF for BUFx8). Each output's ``max_capacitance`` is its last load
       point.
     - ``tests/test_load_index.py``, which reads the kit's TT Liberty of every cell and
       flavour and requires the configured index, and the index of every written cell
       less its listed inserted points, to equal the kit's, with ``max_capacitance`` at
       the kit's last point.

A floating stack node decides when the supply current has settled. In AOI22xp5 R at
tt_25c, when the output rises with A2 or B2 high, a node of the pull-down stack is left
charging through an nfet in subthreshold, and the supply current above leakage falls as
1/t. With A1 falling and A2 = B2 = 1, B1 = 0 (5 ps, 0.36 fF) it was 3.3 nA at 1.2 ns and
1.6 nA at 2.3 ns, and the internal energy of 0.46 fJ grew by about 0.4% every time the
window doubled. Such a tail reaches the state's leakage only after tens of nanoseconds.
The worst state is B1 falling with A1 = 0, A2 = B2 = 1, where four times the window moved
the energy of 0.377 fJ by 1.25%, 1.03%, 0.94%, 0.89% and 0.85% from windows of 1, 2, 4, 8
and 16 times the first. These figures come from scratch runs of the package's own decks
and functions before commit 190440e, whose scripts were not committed.

We therefore judge a window by what the tail would still add by four times it. The deck
measures the mean supply current over the last tenth of the time after the input's
crossing and over the tenth before it, and the excess over the final state's leakage is
taken to fall as a power of time since the crossing, never faster than 1/t, or to stay
constant where it does not fall. A point has settled when that estimate is at most 1% of
its internal energy (or of 0.01 fJ, whichever is larger). A run of the package's functions
at commit 441d6cb settles the worst state above at four times the first window (291 ps),
with an estimate of 0.99%, and four times that window moved its energy by 0.94%.

Review of the energy window change
----------------------------------

The window rule above was given, with the design, to a fresh reviewer, who ran the
package's own decks and functions (at most two workers, TT card, VDD = 0.7 V) on AOI22xp5,
BUFx8, XOR2xp5, MAJIxp5 and OAI211xp5. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The rule can not settle MAJIxp5 and OAI211xp5 R at tt_25c, 5 ps and 0.36 fF, so
       their characterisation stops. After 32 times the first window four times more
       would still add 1.58% of 0.568 fJ (MAJIxp5, B falling with C = 0, A = 1) and
       1.04% of 0.406 fJ (OAI211xp5, C falling with A2 = 1, A1 = 0, B = 1). The tail is
       a real 1/t tail, which adds 1.5% per four-times window from 8 to 32 times.
     - high
     - Open. The OA and SIMPLE groups are not built yet, and the rule for floating-node
       tails must change before they are. Either the tail is integrated to the final
       leakage with a coarser step after the output has settled, or the window is given a
       fixed end and the design text and the 1% test are restated to match.
     - ``tests/test_energy_window.py`` runs both cells and requires the unsettled edges
       to be exactly the ``miss:energy`` rows of ``signoff/pending``.
   * - W2
     - The written energy is not settled to the final leakage. In AOI22xp5 R at tt_25c,
       B1 falling with A1 = 0, A2 = B2 = 1, 5 ps and 0.36 fF, the rule stops at 291 ps,
       where the supply current is still about 150 times the final leakage, and writes
       0.3818 fJ against 0.3930 fJ at 100 ns (-2.9%). Side states stop at different
       stretches before ``_energy`` averages them.
     - medium
     - Open, with W1. The four-times test of the design holds (0.94% on this edge), the
       settled value does not.
     - ``tests/test_energy_window.py`` compares this edge with a 100 ns run and requires
       its miss to be the listed row.
   * - W3
     - The second simulation on INVx1 R at tt_25c could not see the leakage terms (35 and
       39 pW, about 7e-5 fJ over its window), and no simulation checked the starting
       state's term.
     - low
     - Fixed. The second simulation also runs BUFx8 SL at tt_125c, 320 ps and 5.76 fF
       (852 and 494 nW), where a swap of the two states' leakage would move the energy by
       about 0.4 fJ of 10 fJ, and the bound is 1%.
     - ``tests/test_second_simulation.py``.
   * - W4
     - A stretched window is walked at the input slew's step, so each doubling doubles the
       transient's cost (AOI22xp5 B1 case 0.07 s at the first window, 5.7 s at 128 times).
     - low
     - The summary of every library counts the points at each stretch, and
       ``reports/nldm.md`` prints them. A coarser step for the tail belongs to the fix of
       W1.
     - ``tests/test_report.py``, and CI's printed time of the AO sample.
   * - W5
     - Times are written as ``{:.6g}p``, so a stop of 1e6 ps becomes ``1e+06p``, which
       ngspice reads in seconds.
     - low
     - Fixed by refusing, by name, a stop time of 1e6 ps or more. Today's longest window
       is 32 times a first window of a few nanoseconds.
     - ``tests/test_nldm.py``.

The reviewer found no fault in these. The chosen window against four times it, over every
side state of AOI22xp5 in four flavour and corner pairs at the four grid corners and one
centre, and of BUFx8 at 5.76, 46.08 and 368.64 fF, missed 1% nowhere (worst 0.77%). Where a
tail mattered, the 1/t estimate was 2 to 3% above the real growth. The energy moved by less
than 0.02% with a quarter and a twentieth of the time step. The current before the edge and
late in the tail agreed with the leakage of the starting and final states within 7 pW in
BUFx8 SL at tt_125c, so the states are not swapped.

Review of the leakage and operating-point change
------------------------------------------------

The simulation layer changed in three ways after the plan: every node gets a level from a
switch-level pass over the cell's transistors, leakage comes from a 5 us transient that
starts with those levels held by ``.ic`` rather than from a free operating point, and
transients run with gear and ``abstol=1e-9``. A fresh reviewer was given the design and the
change and hunted for faults with ngspice runs of the package's own decks (at most two
workers, TT card, VDD = 0.7 V). These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The kit netlists of OAI211xp5 and FAx1 hold parasitic resistors of 1e-5 ohm. With
       them, the VDD branch current is off by about 10 pA, so OAI211xp5 R at tt_25c read
       9 to 32% low in 12 of its 16 states (state 1100 gave 20.05 pA against 29.31 pA)
       and FAx1 R up to 6.3% high, while the drift check passed. The ground-side current
       did not move with the time step or with the resistors raised to 1 mohm.
     - high
     - Fixed. Leakage is read on the ground side, as the current of VSS and of the inputs
       held low, which by Kirchhoff's current law is the power of every source, gate
       leakage of the inputs held high included (the definition signoff's leakage item
       uses). The committed INVx1, BUFx8 and AOI22xp5 tables were written again with it.
     - ``tests/test_second_simulation.py``: the ground-side leakage of OAI211xp5 1100
       stays within 1% when the 1e-5 ohm resistors are raised to 1 mohm, and INVx1's
       leakage equals the power of every source at a free operating point within 1%.
   * - L2
     - At -40 C the VDD branch current has a noise floor of 0.2 to 0.5 pA, comparable to
       stacked-state leakage (AOI22xp5 R 1011 read 16% high with a drift of 2e-5), and some
       states gave negative currents.
     - low
     - The ground-side reading of L1. No -40 C corner is configured yet. A run of every
       state of the seven cells in R at -40 C with the ground-side reading passes five
       cells and fails AOI22xp5 (1101) and XOR2xp5 (11) by name on the drift check.
     - The row ``miss:leakage:m40c_settling``.
   * - L3
     - At -40 C a floating stack node is still settling after 5 us. OAI211xp5 R 1100 read
       3.0% low (13.27 pA against 13.68 pA from a 200 us run) with a current drift of
       0.77%, which passes the 1% check, because a drift over the last tenth of the window
       cannot see a time constant several times longer than the window.
     - low
     - Open. Settling should be judged on the floating nodes' voltages, or on a run ten
       times longer below 25 C, before a -40 C corner is added.
     - The row ``miss:leakage:m40c_settling``.

The reviewer found no fault in the other parts it ran. The switch-level levels held within
0.35 V of the settled node voltages in every input state of all seven cells (R at 25 C, L at
25 C and SL at 125 C). Against ``abstol=1e-12``, delay, transition and input charge moved by
less than 0.01% and supply charge by less than 0.12% on AOI22xp5 (R at tt_25c, SL at tt_125c)
and FAx1 (R at tt_25c), and FAx1's rising-input run at ``abstol=1e-12`` failed with NaN node
voltages, which is the reason for the change. Against a tenth of the chosen time step, delay
and transition agreed within 0.1%.

Reliability review (issue 8)
----------------------------

A review ran imsep with bad input and faults as a new user would, and drew 20 seeded
mutants of ``imsep/*.py`` (seed 1220). Interrupts, concurrent runs, changed model cards and
non-converging decks behaved well. The findings below did not, and each has a test. The
new and changed tests were also run against a copy of 3166532, the commit before the
repair, with an ``imsep/config.py`` holding only the exception class so that the test
files import, and with the point limit written into the copied ``tests/test_spice.py``.
There 84 of them failed. The four new tests that passed check behaviour that was already
sound (a ``--jobs`` that is not a number, a missing ``--models`` folder, and two good
configurations kept as controls).

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Input was checked late or not at all. ``--cell INVx77`` ended in a bare
       ``KeyError``, ``--corner nokit_25c`` after ``tt_25c`` was reported only once tt_25c
       had been simulated and written, a garbled ``config/cells.toml`` or
       ``config/liberty.toml`` (``ports = 7``, no ``[[corner]]``, a corner without
       ``process``, ``vdd = 0.7.1``) gave a traceback that did not name the file,
       ``function = "A +"`` named neither cell nor file, and a ``FLOW_HOME`` without LEF
       was found after every cell had been simulated.
     - high
     - ``imsep cells`` checks its arguments, both files (or those given with
       ``--cell-config`` and ``--library-config``), each cell's kit netlist with its port
       order, its LEF macro, the model card of each corner and the output folder before
       the first ngspice run. Every error names the file and key and prints without a
       traceback. Thresholds, supply, index and temperatures must be finite, the derate
       lies in (0, 1], and the units must be those the writer uses.
     - ``tests/test_input_checks.py``, which fails the test if any deck runs before the
       error, with one case per garbled key and a case just inside the threshold limits.
   * - B2
     - A truncated, empty or non-UTF-8 entry in ``build/cache/`` crashed every later run
       inside joblib without naming the file, and stayed there.
     - high
     - Each entry holds its values, their seconds and the SHA-256 of both. An entry that
       does not parse, or whose digest does not match, is named on stderr, deleted and
       simulated again. ``--no-cache`` reads no entry and writes each one afresh, and the
       pool and the corner fits pass that choice to their workers with each task.
     - ``tests/test_spice.py`` (six kinds of damage, a forced interleaving of two
       workers, and an untrusted cache holding false values under a good digest),
       ``tests/test_devices.py`` and ``tests/test_cli_cells.py``.
   * - B3
     - ``arc_deck`` wrote the 10% and 90% levels itself, so a mutant that moved the
       rising lower level to 20% passed every unit test.
     - medium
     - The deck's delay levels, slew levels and ramp, and the derate applied to the
       written transition, come from the same ``[thresholds]`` table that the Liberty
       header is written from.
     - ``tests/test_thresholds.py`` reads the levels of both edges back from the deck for
       three threshold sets, and simulates INVx1 R at tt_25c (5 ps, 46.08 fF) with 30 to
       70% slews and a 60% output level. In a run of the test's own function the
       transition fell to 0.43 and 0.44 of its 10 to 90% value on the two edges, and the
       test allows 0.3 to 0.6. The rising delay grew
       and the falling delay shrank by more than 2 ps, as a later level requires.
   * - B4
     - A transient asking for a 1 fs step over 10 us ran until it was killed.
     - medium
     - A deck whose analysis asks for more than 10,000,000 points is refused by its title
       line before a run folder is made. A transient counts its stop time over the
       smaller of its step and largest step, and a DC sweep the product of its sweeps'
       points. An analysis line that does not parse is refused too. An arc deck stops
       before 1e6 ps with a step of at least 0.1 ps, so it can never reach the bound.
     - ``tests/cases/long_transient.sp`` and the limit cases of ``tests/test_spice.py``,
       exactly at and just past 10,000,000 points for both kinds.
   * - B5
     - A library and its summary were written in place, so an interrupted write could
       leave part of a ``.lib`` where OpenSTA would read it.
     - medium
     - Libraries, summaries, corner cards and reports are written to a temporary file
       beside the target and renamed into place.
     - ``tests/test_liberty.py`` interrupts a write halfway and requires the last library
       to stand whole with no temporary file left.
   * - B6
     - Survivors of the mutation draw. No test ran ``imsep cells`` end to end, so the
       summary file was untested. ``kit.spice_number`` with its ``raise`` removed was
       reported as a survivor.
     - low
     - ``tests/test_cli_cells.py`` runs ``imsep cells`` on INVx1 R at tt_25c with the 2 by
       2 index of ``tests/cases/liberty_small.toml``. The garbled-token cases that issue 7
       added to ``tests/test_kit.py`` fail on the mutant (7 of 7 in a run on a copy).
       Two survivors change no output (a longer probe stop time, and the slew of the
       start deck), so no test can tell them apart.
     - As named.

Review of the reliability change
--------------------------------

The change above was given, with the design, to a fresh reviewer, who ran it in a copy of
the repository with its own build folder. Its findings and what became of them follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The point counter took off ``tstart``, but ngspice integrates from 0 whatever
       ``tstart`` is, so ``.tran 1f 1u 0.999u`` passed at 1,000 points. Continuation lines
       were not joined, and the title line was read as an analysis.
     - high
     - A transient counts its stop time over its step, ``+`` lines are joined first and
       the title line is skipped.
     - ``tests/test_spice.py``.
   * - C2
     - ``slew_derate = inf`` ran two leakage decks and then stopped with a
       ``ZeroDivisionError`` traceback, and ``temperature = nan`` reached ngspice.
     - medium
     - Every number of the Liberty configuration must be finite, and the derate at most 1.
     - ``tests/test_input_checks.py``.
   * - C3
     - ``--cell INVx1 --cell INVx1`` wrote the cell twice into one library, which OpenSTA
       read without a warning.
     - low
     - A repeated cell is refused.
     - ``tests/test_input_checks.py``.
   * - C4
     - Two corners at one process and temperature wrote the same file, and the file name
       and operating condition said 0.70 V whatever the configured supply.
     - low
     - Corners whose libraries would share a name are refused, and the name and condition
       carry the configured supply (``0p70v``, ``PVT_0P70V_25C``).
     - ``tests/test_input_checks.py`` and ``tests/test_liberty.py``.
   * - C5
     - A worker that found a damaged entry could delete a good one that another worker
       had written after its read. It costs a run, never a wrong value.
     - low
     - The entry is deleted only while it is still the file that was read (same inode).
     - ``tests/test_spice.py`` forces the interleaving.
   * - C6
     - The corner fits run their own workers, which read ``--no-cache`` from the
       environment they started with.
     - low
     - The fits pass the choice with each task, as the pool does.
     - ``tests/test_devices.py``.
   * - C7
     - Found by reading: an unreadable configuration file gave a ``PermissionError``
       traceback, and the plot of the corner report used one fixed temporary name with no
       clean-up. Entries written before the digest have none, so the first run after the
       change names each one on stderr and simulates it again.
     - low
     - The first two are fixed. The third is kept, because the entries are rebuilt in any
       case and the message says why. A build folder that holds old entries can be
       emptied first with ``rm -rf build/cache``.
     - ``tests/test_input_checks.py`` reads a configuration through a path whose folder
       is a file, which takes the same branch. A ``PermissionError`` itself was not made,
       because the tests run as root here.

The reviewer found the rest sound. Digests of values such as 0.1 + 0.2, -0.0 and 5e-324
read back equal, a ``--no-cache`` run neither read nor reported a damaged entry and
rewrote it, and the INVx1 R tt_25c cell written by the changed code equalled the committed
``lib/imsep_INVBUF_R_tt_0p70v_25c.lib`` text. The only levels still written without the
thresholds are half the supply as a ``.ic`` guess for a floating node and the leakage split
at the input's mid-swing, and neither is a Liberty threshold.

The design's cache paragraph holds with two additions. Each entry carries the digest of
its own values, and ``--no-cache`` reads none. A run is bounded by its requested points as
well as by ngspice's iteration limits.

Weakly held states and CI in core-minutes (issue 17)
----------------------------------------------------

The third turn of the design review measured the landings of stage 1 and of issues 7
and 8 and changed the plan for weakly held stack nodes and for the cost of CI. The
table keeps each of its findings that this issue answers, with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E15
     - MAJIxp5 R at tt_25c, B falling with C = 0 and A = 1, at 5 ps and 0.36 fF, still
       had 1.58% of 0.5676 fJ to come after 32 windows, and OAI211xp5 R with C falling
       1.04% of 0.4061 fJ, so neither group could be characterised. AOI22xp5 R with B1
       falling and A1 = 0 passed the four-times test 2.9% short of its value at 100 ns.
     - high
     - Each edge's final state is classed from the netlist (``kit.node_holds``). A
       driven state keeps the four-times rule. A weakly held state's window ends by its
       own rule (see E18 and the change below), and what the supply draws after it is
       counted with the final state's leakage.
     - ``tests/test_energy_window.py``: the class of every edge of AOI22xp5, OAI211xp5,
       MAJIxp5, XOR2xp5 and FAx1 in R (18 of 24, 11 of 16, 8 of 12, 8 of 8 and 36 of 36
       weakly held, the design's counts), a second reading of the AOI22xp5 netlist
       written into the test, a made-up cell with pass devices and a transmission gate,
       and the four points of the former ``miss:energy`` rows, which end and print
       their windows. ``reports/nldm.md`` gives the later energy of every weakly held
       state at 5 ps and its smallest load.
   * - E16
     - The clean-clone CI run of ba373f6 took 97 core-minutes before any statistical
       stage, about 50 minutes on 2 cores.
     - high
     - ``.ci/run`` prints each part's wall and CPU time, with every descendant's CPU
       counted (``.ci/parttime``), against the rows of ``.ci/budget``. Stage 1 and the
       flipped-EOT fault refit R only, and the sample is the AO group in R at tt_25c.
     - CI's printed table, and ``tests/test_parttime.py``. The clean-clone CI runs of
       c0bca90 and cf69ece took 42.8 and 46.1 core-minutes (514 and 560 s on 8 cores).
       Install and the unit tests (11.9 and 12.6 against 8), stage 1 for R (7.1 and 7.6
       against 5) and, in the second run, the AO sample (13.1 and 14.4 against 14) are
       over their rows and stand in ``signoff/pending``. Signoff with its fault took 10.8
       and 11.5 against 44.
   * - E17
     - The cache paragraph of the design did not say what an entry holds.
     - low
     - The design now says it, so ``miss:review:cache_design_text`` is gone.
     - ``tests/test_spice.py``, as before.
   * - E18
     - OAI211xp5 R with C falling, A2 = 1, A1 = 0 and B = 1 has no floating node, since
       its stack nodes reach Y through on nfets, and E15's first rule classed it as
       driven. Its node noxref_7 stood at 0.489 V after 100 ps and 0.656 V after 100 ns.
     - high
     - A node is weakly held when it has no on path to a rail, or reaches the high side
       only through an nfet or the low side only through a pfet. A driven input counts
       as a rail at its level.
     - The class tests above, in which that edge names noxref_7 and noxref_9.
   * - E19
     - On 2 cores the unit tests took 20.6 core-minutes, 13.4 of them the energy-window
       matrix.
     - high
     - The matrix runs in ``make release`` (``imsep energy-window``) and its rows are
       committed in ``reports/energy_window.csv``, each with a digest of the cache keys
       of the decks behind it (probe, both leakage states, the chosen window and the
       longer run, rebuilt from the probe, leakage, stretch and window the row records)
       and of the window rules. The unit tests run on every core.
     - ``test_every_committed_library_has_current_rows``, which fails on a missing or
       stale row without simulating, ``test_a_changed_transient_option_makes_every_row_stale``,
       and ``test_the_ci_sample_matrix_equals_its_committed_rows``, which runs the
       matrix of AOI22xp5 R at tt_25c afresh.
   * - E21
     - The committed sigmas of R, L and SL could never equal a file rebuilt from R.
     - medium
     - ``[[rebuilt]]`` names only the AO sample and the R corner cards. The separation
       bench that holds fresh R sigmas to the committed ones is not built yet.
     - Open rows ``imsep:spec:d2d_recovery``, ``imsep:spec:wid_recovery`` and
       ``imsep:spec:zero_wid``, until stage 2 lands.

The design ends a weakly held state's window once the supply current above the final
state's leakage is below 1% of its peak, and requires every strongly held node to be within
1% of the supply of its final level by then. On the CI sample that requirement failed for 8
of the 18 weakly held edges, every one with a falling output. The supply current of such an
edge falls below 1% of its peak as soon as the input ramp ends (16.4 ps for A1 rising with
A2 = 1 at 5 ps and 0.36 fF), while Y still stood at 0.66 to 0.68 V. We therefore end the
window once both hold: the deck takes the last sample at which the current or any strongly
held node is still outside its 1%, and the window ends at the next sample. On those 8 edges
the energy moved by at most 0.3% against the window of the current alone, which ended 17 to
24 ps earlier, because the supply takes little part in a falling output once its pull-up is
off. On the rising-output edges
the window ends where the current rule alone ends it. These figures come from scratch runs
of the package's functions at commit d43545e, whose scripts were not committed.

The first release with that window showed a second fault, in the design's energy
formula rather than in its window. Internal energy takes the load's C V^2 off a rising
output, which assumes the load has charged to VDD by the window's end. A weakly held
window ends with the output up to 7 mV short of it, and at the largest load that
shortfall (C V times 7 mV, about 0.1 fJ at 23.04 fF) is a large part of an internal
energy near 0.4 fJ. The rise power of AOI22xp5 R fell by 9 to 15% at 23.04 fF against
the libraries committed at ba373f6, while its delays and slews did not move. A weakly held window
therefore takes off only the supply energy that has charged the load by its end, C V
times the output's level then, which its deck measures as a held node. A driven window
keeps C V^2, because its four-times test already holds the load's last charge to 1%.
With that, every rising-output weakly held edge of AOI22xp5 R at tt_25c, at 5 ps and at
320 ps with 23.04 fF and at 80 ps with 5.76 fF, came within 1.1% of the same run
integrated to its end with C V^2 taken off (a scratch run at commit 0859f1e).
``test_a_weak_window_at_the_largest_load_agrees_with_the_whole_run`` holds A1 falling at 5 ps
and 23.04 fF to 2% of that, and reads 0.3886 against 0.4411 fJ on the formula before the
change. Each row of ``reports/energy_window.csv`` now also hashes the source of
``imsep/energy.py``, because this change moved every weakly held row while leaving every
deck as it was.

Review of the weak-state change
-------------------------------

The change at d43545e was given, with the design, to a fresh reviewer, who ran the
package's own decks and functions in a copy with two workers. Its findings and what
became of them follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The weakly held window ends with the load short of VDD while the whole C V^2 is
       taken off. AOI22xp5 R at tt_25c with B1 falling and A1 = 0 gained 12.9% at
       5 ps and 23.04 fF in four times its window, with Y at 0.6975 V at the window's
       end. The same fault was found in the release comparison above.
     - high
     - Fixed at 0859f1e, as described above.
     - ``test_a_weak_window_at_the_largest_load_agrees_with_the_whole_run`` and a
       hand-worked case of the load term.
   * - V2
     - FAx1 SL at tt_125c, CI rising with A = 0 and B = 1 to SN: the window ends at
       77.3 ps with 0.2515 fJ, and the floating nodes n_m17_d and n_m18_d charge from
       0.23 V to 0.69 V within 1 ns at about 0.2 uA above leakage, so the supply draws
       43% more by 3 ns. The design counts that charge with leakage because at 25 C it
       comes over about 100 ns, which does not hold here.
     - high
     - Not fixed, because FAx1 is not characterised yet and the fix changes the design.
       The reviewer suggests ending the window once the charge that the weak nodes still
       need, from their settled levels in the leakage run, is at most 1% of the
       internal energy.
     - ``test_charge_after_a_weak_window_within_3_ns_is_small_or_listed``, which
       measures 42.8% for this edge and 3.4% for AOI22xp5 R with B1 falling, against 5%,
       and the open row ``miss:weak_energy:FAx1_ASAP7_75t_SL/tt_125c/SN/CI/rise/A0_B1``.
   * - V3
     - The digest of a row trusted the class the row recorded and hashed none of the
       Python that makes its numbers. A changed load term moved 10 of 24 energies of
       AOI22xp5 R at tt_25c and no digest, and a class change that made two driven rows
       weak left them current.
     - medium
     - Each row's class is found again from the netlist and compared, and the digest
       hashes the source of ``imsep/energy.py``, ``imsep/leakage.py`` and the matrix's
       own measuring functions.
     - ``test_a_changed_class_makes_a_row_stale`` and the stale cases before it.
   * - V4
     - The check that strongly held nodes have settled by the window's end cannot fail,
       because the window waits for them, and removing the Python side of that check
       passed every fast test.
     - medium
     - Kept as a rule rather than a check, as described above. The Python side still
       refuses a window whose deck ended before a held node settled.
     - ``test_a_weak_point_waits_for_a_held_node_even_after_its_current_has_settled``.
   * - V5
     - Every rule constant is hashed into every row, so a change of ``STRETCHES`` makes
       rows stale whose stretch it cannot touch. Using the starting state's leakage in
       a weak deck passed every fast test.
     - low
     - The first is kept: the decks do not change, so the matrix is rewritten from the
       cache in about a minute. The second has a test.
     - ``test_a_weak_deck_measures_its_excess_above_the_final_state_s_leakage``.

The reviewer found sound the class counts of the design, the joining of the PM_ blocks
(each is one resistive net, and no cell body holds a resistor), supply-side against
ground-side leakage (equal to four digits in FAx1 and AOI22xp5 SL at 125 C), the driven
rule against ba373f6, the weak window's end at a half and a tenth of the time step, and the
window's end in every weak state of AOI22xp5, OAI211xp5, MAJIxp5 and XOR2xp5 (R at 25 C
and SL at 125 C) and FAx1 (R and SL at 125 C). It did not run the L flavour, SL at 25 C,
INVx1, BUFx8 or the full release. Its suggestion to add the largest load and slew of every
state to the release matrix was not taken up. One unit test covers the largest load, for
AOI22xp5 R.


Stage 2: matching circuits and populations (issue 9)
----------------------------------------------------

The matching circuits, their sensitivities, the choice of K and both populations are built
(``imsep/matching.py``, ``imsep/population.py``, ``imsep/separation.py``, ``imsep/stage2.py``,
``doc/matching.rst``). The separation bench that turns the populations into recovered sigmas is
not, so the spec rows stay open. This is how far each finding of stage 2 is covered.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Finding
     - Covered so far by
     - Still open under
   * - R2
     - The linear-region pair and the reference device are built, each die carries K copies, and
       K comes from the predicted spread (``test_prediction_against_ten_seeds`` in
       ``tests/test_separation.py``). The draws are whitened (``tests/test_population.py``).
     - ``imsep:spec:wid_recovery``, ``imsep:spec:d2d_recovery``
   * - R4
     - Stage 2 runs at 25 C. ``test_slvt_mirror_at_125c_fails_by_name`` sees the SL benches fail
       at 125 C on pfet leakage (46.9 nA against 30 nA) and on diodes below 4 kT/q, and
       ``test_operating_points_hold_at_25c`` passes R, L and SL at 25 C.
     - ``imsep:spec:zero_wid``, and ``miss:operating:SL`` for the fast die
   * - R11
     - Die-level observables average K copies, and the predicted spread of every die-to-die leg
       is within its bound at K = 5 for R (``reports/separation.md``).
     - ``imsep:spec:d2d_recovery``
   * - S2
     - The within-die step fits variances of each structure's own transistors by maximum
       likelihood (``test_scored_fit_reaches_its_predicted_spread_and_least_squares_does_not`` on a
       linear population).
     - ``imsep:spec:wid_recovery``

The changes against the design were given to one fresh reviewer with the architecture. They are:
Iin of 50 nA for L and 300 nA for SL, two decks a die, the hysteresis stage with resistive tails
measured by forcing its output, the reference diodes read from a shared swept node with a swing in
diode connection, the static deck at reltol = 1e-5, operating-point checks on the nominal die, EOT
die-to-die legs of 10% (with 2%, no K up to 64 held EOT's predicted within-die value to 10% of its
die-to-die sigma), the predicted leg spread for whitened legs, and sensitivities by central
differences with a half-step bias estimate. The reviewer ran about ten short ngspice runs and
leg fits in numpy.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The operating-point rules were checked on the nominal die only. At 50 nA the SL diodes sat
       6 mV above 4 kT/q, a die 15 mV fast in PHIG put them at 94.5 mV, and about a third of the SL
       dies of the drawn population would have left the rule unseen. L at 10 nA failed at two
       sigmas (98.4 mV).
     - high
     - L runs at 50 nA and SL at 300 nA, the checks also run on a die three sigmas fast in PHIG
       (64 mV), and the simulated copies report every diode and cascode device below 4 kT/q.
       SL still fails on the fast die (diodes at 96.5 mV, latch devices at 73.1 mV).
     - ``test_operating_points_on_a_die_three_sigma_fast_are_the_listed_misses``, and
       ``miss:operating:SL``
   * - M2
     - The forced-output sweep ran to 120 mV. A PHIG mismatch of 85 mV on N3 alone moved a fold
       beyond it, and the sweep failed with one fold, which over 1,000 stages a population would
       meet in about one run in four.
     - medium
     - The sweep runs to 200 mV.
     - ``test_hysteresis_keeps_both_folds_with_a_latch_mismatch``
   * - M3
     - W falls with the square of the latch offset (3.9 mV nominal, 2.7 mV at a three-sigma
       offset), so the die average of W is biased low against a first-order model.
     - medium
     - The separation adds the within-die mean shift 1/2 sum H_aa s_a to every die average (issue
       10). On the R population it moves the legs by up to 11.6 points, and whether that is the
       bias or the Hessians' rounding is not settled.
     - ``miss:review:width_bias``

The reviewer found sound the leg-spread prediction for whitened legs (against 1,500 seeded
fits, within 2%), the 4/3 bias factor of the half-step estimate, and the fold samples at
reltol = 1e-6 (first differences near each fold smooth to 0.3 to 2 uV).


Stage 2: separation (issue 10)
------------------------------

The separation departs from the architecture in three places, each explained in
``doc/separation.rst``: the within-die covariance carries second-order terms from simulated
Hessians, the die averages come from a quadratic response surface simulated over the range of the
die deltas, and the static matching deck shunts every node with 1e13 Ohm. The change was given to
a fresh reviewer with the architecture, who ran scripts on the simulated R populations while the
design was still moving. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Finding
     - Fault shown
     - Severity
     - Fix, or where it stands
   * - S1
     - A die model of local Hessians, taken at one within-die sigma (EOT 2%), missed the die
       averages of the population without within-die deltas by 7.5 to 831 noise sd at the drawn
       deltas and put its worst leg at 43.6%.
     - high
     - The die averages come from a response surface over the die range (worst leg of that
       population 3%). Its misfit is not yet counted as solve noise (``miss:review:solve_noise_per_die``).
   * - S2
     - Results print six significant digits, so ln Idlin's Hessian entries are whole numbers of
       1e-4 steps, 87.5% of them within two steps of zero.
     - high
     - Fixed in issue 27: results print twelve digits and the diode crossings are a cubic in the
       deck (E31 and C3 below).
   * - S3
     - The leg fit takes the solve noise at zero delta, while each die's own Jacobian gives 0.32
       to 2.05 times that sd, which biased a stand-in's legs by up to -3.3%.
     - medium
     - Not fixed (``miss:review:solve_noise_per_die``).
   * - S4
     - A die solve that does not settle in its step count raises, and then no figure is printed.
     - high
     - The response-surface solves of R, L and SL settle. A die that needs more steps still
       stops the bench (``miss:review:solve_step_count``).
   * - S5
     - A missing ``models/sigmas.toml`` stopped the bench before it printed any spec figure, so the
       fault run could only end in a crash.
     - high
     - The figures are printed first, and a missing or unreadable file counts all 24 sigmas stale
       (``test_the_bench_prints_its_figures_and_counts_every_sigma_stale_without_the_file``).
   * - S6
     - The stale check compared four-digit roundings exactly, so values a rounding apart could
       fail it.
     - medium
     - One unit of the fourth digit is allowed
       (``test_a_change_past_one_unit_of_the_fourth_digit_is_stale_either_way``).
   * - S7
     - The eight items of the population without within-die deltas are zero for any method, so
       ``zero_wid`` rests on EOT within in the population alone, whose predicted three-sigma value
       is 98.9% of the bound at the chosen K.
     - medium
     - Not fixed (``miss:review:zero_wid_margin``). The fault is still caught on a real signal:
       186.5% in a patched copy.
   * - S8
     - The shunt contradicts the architecture's simulation layer.
     - low
     - Kept for the matching deck only and stated as a departure. It moves the leakage check by
       0.7% and the pfet ln ratio at 10 nA by 2.25e-5.

The reviewer checked and found true the covariance of the quadratic term (against a Monte Carlo,
within 0.4%), the derivative of the model covariance, the mean shift, the off-diagonal Hessian
formula, the 688 varied copies in 30 decks, the resolution values and the shunt's shift of the ln
ratio. It did not check the release figures, the ngspice seconds, the rise of K or a faulted
population in ngspice.


Layout by stage (issue 26)
--------------------------

The package moved from one flat folder of 21 modules into one subpackage a stage, with the shared
layer at the top:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Package
     - Modules
   * - ``imsep``
     - ``kit``, ``spice``, ``pool``, ``config``, ``stamp`` (the commit and date that generated files
       name, once in ``cli``), and ``cli``, which parses the arguments and calls one command of a stage
   * - ``imsep.corners``
     - ``devices``, ``extraction`` (was ``corners``), ``report`` (was ``corner_report``), ``commands``
   * - ``imsep.variation``
     - ``structures`` (the structure types, out of ``separation``), ``matching``, ``population``,
       ``separation``, ``sigmas``, ``study`` and ``report`` (the two halves of ``stage2``), ``commands``
   * - ``imsep.cells``
     - ``logic`` (was ``cells``), ``stimulus``, ``nldm``, ``energy``, ``leakage``, ``liberty``,
       ``energy_window`` (was ``energy_report``), ``report``, ``commands``

No deck, library, corner card, sigma or report value changed. The R sample's 2634 transients
were all found in a cache that the layout before the move had filled, and the library they gave
differs from ``lib/imsep_AO_R_tt_0p70v_25c.lib`` only in the command of its first line, which
names one corner where the release named two.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E28
     - ``matching`` took its structure types from ``separation``, ``separation`` took names from
       ``population``, and ``population`` took decks from ``matching``, so the three imported
       each other in a circle, two of them from inside functions.
     - low
     - ``Structure``, ``Transistor``, the parameter names and the error type live in
       ``imsep/variation/structures.py``, which imports only stage 1. Every other import is at
       the top of its module. A stage imports the shared layer and earlier stages only.
     - ``test_package_keeps_its_layout`` in ``tests/test_layout.py``, which walks every import
       of the package (inside functions too) and fails on a circle, on an import of a later stage
       or of ``cli``, on a module that belongs to no layer and on more than nine modules at the
       top. Its own cases cover circles of two and three modules, both orders of every pair of
       stages, a tenth top-level module and a file that does not parse.
   * - E29
     - Each energy-window row's digest hashed the whole text of ``energy.py`` and
       ``leakage.py``, so one changed import line made all 168 rows stale, and the fault patches
       named the old paths, which signoff would count as an error, not a catch.
     - high
     - The digest hashes the source of every function and class that the two modules define (a
       cached function by the function it wraps) and the value of every upper-case constant, not
       the import lines or the docstring. The rows
       were written again once at 0fc9023 by ``imsep energy-window`` on every group, flavour and
       corner, and only their digests and commit changed. The patches moved in the same commit as
       their modules.
     - ``test_the_rule_source_leaves_out_imports_and_docstring_but_not_the_rule``,
       ``test_a_cached_function_of_the_rule_is_hashed`` and
       ``test_a_module_with_no_rule_to_hash_fails``, ``test_every_committed_library_has_current_rows``
       on the moved tree, and both ``[[fault]]`` entries, caught by the same rows with the same
       figures as before the move.


Stage 2 seeds, failed dies and digits (issue 27)
------------------------------------------------

Stage 2 now runs on any base seed, keeps every die whose deck fails, and prints its results to
twelve digits. The four findings of the fourth turn that this answers:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E24
     - At base seed 20261221 the static deck of R die 24 failed gmin stepping, source stepping and
       the transient operating point, and no figure was printed.
     - high
     - A failed die deck is run again cut into one deck a copy, type and structure. The cut
       holding the nfet cascode of die 24's copy 4 failed too, with its nodes at NaN from the
       nominal guesses: its 10 nA instance (N2 67 mV slow in PHIG) is the cause, not the 10 uA
       one that the failure's message named and the plan took as solving alone. A cascode cut that
       fails is therefore solved by continuation in its copy's own deltas, at 0.25, 0.5, 0.75 and 1
       of them, each step's ``.nodeset`` taken from the step before. A cut of another structure that
       still fails stops the population by die, copy and structure. The summary and the report
       count the reruns.
     - ``test_a_failed_die_deck_is_run_again_one_copy_and_structure_a_deck`` draws die 24 from its
       seed, requires the whole deck to fail and the rerun to give every result, and holds the
       sweep deck's cut results to the whole ones. ``imsep population --flavour R --seed 20261221``
       runs to its end with dies 24 and 38 rerun.
   * - E27
     - The population run and the report writer were reached by no unit test.
     - medium
     - A small summary written for the test is committed, and a second test runs ``study.run``
       with every simulation replaced by arrays of the right shapes and writes the report from
       the summary it wrote.
     - ``test_report_gives_the_figures_of_a_committed_summary`` and
       ``test_the_summary_that_a_run_writes_makes_a_report``
   * - E31
     - ``echo`` printed six digits whatever ``numdgt`` said.
     - high
     - The matching templates print with ``print`` at ``numdgt`` = 12, one ``print`` a structure,
       and the results are parsed by their expected names. ``meas`` rounds to seven digits, so the
       diode crossings are found in the deck, as a cubic through the four samples around the level.
       The floors are derived again (see C2 below).
     - ``test_matching_results_carry_ten_significant_digits``, the ln Idlin entry held to a run at
       twice the step in ``test_hessians_of_r``, the parser's tests in ``tests/test_spice.py``
   * - E33
     - A scored seed could reach the committed sigmas unmarked.
     - medium
     - ``imsep population --seed N`` writes into ``build/stats/seed-N``, the base seed is in every
       summary and stamp and in the run line of ``models/sigmas.toml``, and ``--write`` and
       ``--report`` refuse any seed but the fixed one, also for a summary of another seed found in
       the fixed seed's folder.
     - ``test_write_and_report_take_only_the_fixed_seed``,
       ``test_write_refuses_a_population_of_another_seed_in_the_fixed_folder``,
       ``test_report_refuses_a_summary_of_another_seed_or_none``

The change was given to a fresh reviewer with the architecture, who ran ngspice and the separation
on copies of the populations with at most two workers. Its six findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Fault shown
     - Severity
     - Fix, or where it stands
     - Covered by
   * - C1
     - In the population without within-die deltas the within-die fit is near zero, so the floors
       are the whole weight and noise of the die solve, and their ratios set the legs. With the
       reference floors scaled by 1.25 SL's ``d2d_recovery`` went from 14.7% to 21.7%, and with the
       hysteresis floors halved to 37.0%.
     - high
     - Not fixed. With the floors of C2 and F1 and the cubic of C3, scaling any one structure's
       floors by 0.5 or 2 moves R and L by 0.04 points at most, and SL's ``d2d_recovery`` between
       41.1% and 59.2% (``miss:review:floor_weights``). The plan's fix is the response surface's misfit
       counted as noise with each die's own weight (E25, E32).
     - the open row, with its figures
   * - C2
     - The cascode floors, taken from the spread of alike copies in one deck, were up to 130 times
       below the difference of the same copy solved whole and cut (vin_half at 1 uA).
     - medium
     - The deck noise is measured on the same copies solved in their die's decks and each in a die
       of its own, on the first twenty dies of each population (see F1 and F2 below), and the
       cascode and hysteresis floors are 1.5 times its largest over R, L and SL.
     - ``test_the_r_populations_leave_deck_noise_within_its_floors`` and the deck-noise table of
       ``reports/separation.md``
   * - C3
     - The straight line between 2 mV samples put the nfet swing's second derivative in PHIG 19%
       off a 20 uV sweep.
     - medium
     - A cubic through the four samples around the level, -0.0315 against -0.0302 (20 uV) and
       -0.0316 (50 uV).
     - ``test_swing_curvature_in_phig_agrees_with_a_fine_sweep`` and the crossing tests by hand in
       the first, a middle and the last interval
   * - C4
     - Where the die solve stops on its step count, it cycles with a last step of 0.11% to 0.32% of
       its noise against a tolerance of 0.1%, and whether a set of reference floors passes changes
       from seed to seed.
     - medium
     - Not fixed. The reference and linear floors keep their six-digit values
       (``miss:review:reference_floor``) until the solve moves to ``least_squares``
       (``miss:review:solve_step_count``).
     - the open row, with its figures
   * - C5
     - At 964b64b the summary's ``fast_phig`` held the deck-noise table, and ``report.write`` raised
       a TypeError on it.
     - high
     - Fixed at 8a36c4a.
     - ``test_the_summary_that_a_run_writes_makes_a_report``
   * - C6
     - The plan says the failing cascode copy solved alone at the first try. The cut fails alone,
       and 0.982 V and 1.55 are its 10 uA instance's values after continuation. The seed study that
       the plan names is not built.
     - low
     - ``doc/matching.rst`` and E24 above give the case as it was run. The seed study is part of
       the next stage-2 repair.
     - nothing yet for the seed study

The reviewer found the continuation's solution equal to a direct solve where both settle, the
parser right on ngspice's own output, and the seed refusal holding in four attempts. It did not
check a failed sweep deck or a failure in the population without within-die deltas, which only the
monkeypatched tests reach, nor any seed but the fixed one and 20261221.

The first review's C2 and C3 and the stage's cost led to one more change to the plan, which says
that a die is one static and one swept deck. Every point of a DC sweep solves every structure of its
deck, so the diode and hysteresis sweeps of six copies took 1.26 s in one deck and 0.30 s and 0.29 s
apart. A die is now three decks (static, diodes, hysteresis). The crossings run after ``setplot
new`` and read the sweep from ``dc1``, because in the sweep's own plot each let cost about a
millisecond and each new vector slowed every later one: a Hessian deck of 24 copies took 28 s with
the cubic written there and 1.5 s as built. Stage 2 R took 16.6 core-minutes in the clean-clone CI
run of 627cb0f and 6.7 in that of 9d9a9f6. This change went to a second fresh reviewer with the
plan, who ran ngspice on its own worktrees with two workers. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Fault shown
     - Severity
     - Fix, or where it stands
     - Covered by
   * - F1
     - Two floors were below 1.5 times the largest deck noise of the 184ddd1 summaries (SL pfet
       vin_half at 1 uA 6.3e-7 against a floor of 8e-7, SL nfet ln ratio at 1 uA 3.0e-6 against
       4e-6), because they were set from four dies and not set again for two.
     - medium
     - The floors are set again from the twenty-die figures of every flavour.
     - ``test_the_r_populations_leave_deck_noise_within_its_floors`` for R, the deck-noise table of
       ``reports/separation.md`` for all three, and the warning that ``imsep population`` prints
       for an observable above its floor
   * - F2
     - Two dies are not enough: over twenty pairs of dies the estimate moved by 2 to 50 times, and
       R dies 12 and 13 gave pfet ln ratio at 10 nA 4.44e-5 against a floor of 4e-5.
     - medium
     - Twenty dies, each copy solved in a die of its own (three decks a copy rather than one a copy,
       type and structure). Stage 2 R took 439 CPU-seconds so on a fresh cache.
     - as F1
   * - F3
     - The split moved the diode swing by up to 1.6e-8 V on R dies 0 to 9, and whole against cut
       gave 1.5e-9 rms, against the comment's claim that the source-held structures leave 1.4e-9 at
       most.
     - low
     - The comment gives the twenty-die figure (1.5e-9 at most) and the report each run's, far below
       the kept floors.
     - the deck-noise table
   * - F4
     - ``decks()`` builds a deck for every part, and one with no structure fails when run as a run
       that printed no result. No caller builds one.
     - low
     - Stated in the docstrings of ``decks`` and ``hessian_layout``.
     - nothing more
   * - F5
     - The crossing tests ran the fragment in the sweep's own plot, not after ``setplot new``.
     - low
     - The case deck reads the sweep from ``dc1`` in a plot of its own, as the matching decks do.
     - the crossing tests
   * - F6
     - ``run_die`` still spoke of two decks, and the plan still says one static and one swept deck.
     - low
     - The docstring is mended. The plan is the shared one and is not edited here, so this section
       and ``doc/matching.rst`` record the change.
     - nothing more

The reviewer found the Newton-form cubic equal to the Lagrange one to the printed digits, every
crossing at least 81 mV from the sweep's start and 0.12 V from its end, a failing crossing raising
rather than reusing the last value, and seed 20261221 within its floors. It did not check a failed
diode or hysteresis deck in a real run, or the Hessian, sensitivity and die-response values after
the split.


Stage 2 on SL, and the nfet XL slow leg (issue 28)
--------------------------------------------------

SL now has benches that hold 4 kT/q at three sds of every device's own Vds, and the separation solves
each die on a quartic response surface with its own weight and noise. The four findings of the fourth
turn that this answers:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E25
     - The nfet XL slow leg came out low on every seed and flavour tried (0.447, 0.419, 0.478 and
       0.436 nm in R and L against 0.5 nm planted).
     - high
     - The cause is the quadratic response surface's misfit. On the R population without within-die
       deltas of 95ba150 the solved nfet XL deltas lay 445 noise sds from the drawn ones and were
       shrunk towards zero (correlation -0.31), and a cubic in the drawn deltas explained 98.5 to
       99.9% of the misfit. The surface is now a quartic on 113 points, and its misfit, measured at
       24 die-like check points, is counted as noise in each die's weight. The drawn deltas were read
       by the diagnostic only.
     - ``_solved_deltas_without_within_die_deltas_follow_the_drawn_ones`` in the separation bench
       test (gap at most 0.5% of a leg, 7% with the quadratic), the quartic's own tests, and the
       seed study in ``reports/separation.md``
   * - E26
     - SL left 4 kT/q on the fast die and missed its recovery bounds.
     - high
     - Iin is 700 nA in SL, the least current tried at which the cascode N4 holds the worst-case
       check, and its hysteresis stage has a 75 kOhm tail, 70 kOhm under the latch and 45 kOhm
       loads, which hold the nominal, fast-die and worst-case checks, keep both folds at every
       die-response point and in every copy, and keep W near-Gaussian (``doc/matching.rst``, H1
       below). SL meets all three bounds at the fixed seed (3.73%, 6.08%, 2.33%), so its sigmas are
       written.
     - the operating checks of ``imsep population``, ``test_worst_case_operating_points_are_the_listed_misses``
       and ``imsep separation --flavour SL`` in the release
   * - E30
     - The fast die did not bound a cascode's lower device (R die 74 pfet N4 at 91.9 mV, L die 47
       nfet N4 at 81.8 mV).
     - high
     - Each saturated device is also judged at its nominal abs(Vds) less three sds of its own Vds,
       from its sensitivities to every transistor of its copy and to the die delta, with the leg on
       the side that lowers it. The hysteresis fold Vds is read at the fold's vertex, so it is smooth
       in the deltas. R and SL hold every device. L misses at both cascode N4 devices at 50 nA and
       keeps its bias, and the miss is listed.
     - ``test_worst_check_holds_just_inside_its_limit_and_fails_just_past_it``,
       ``test_a_die_at_the_linear_worst_point_gives_the_predicted_vds`` (113.4 mV simulated against
       112.9 mV predicted for R's nfet cascode N4), ``test_worst_case_operating_points_are_the_listed_misses``
   * - E32
     - Each die's own noise with a shared weight had been measured worse.
     - medium
     - Each die has its own weight, the inverse of its own covariance of the averages with its
       gradients moved by its own delta and the surface's misfit added, its noise (J'WJ)^-1 from that
       weight and its own slopes, and the legs are fitted with each die's noise. The prediction of K
       adds the misfit. On the synthetic quadratic population over ten seeds the legs' RMS error went
       from 0.64 to 7.91 predicted sds (95ba150) to 0.52 to 1.44, so it was adopted. The die solve is
       ``scipy.optimize.least_squares`` with its own tolerances and a settled check.
     - ``test_each_die_is_weighted_by_its_own_covariance``, ``test_legs_with_each_die_its_own_noise``,
       the per-die noise check in ``test_separation_of_a_quadratic_population...``,
       ``test_settled_check_holds_a_die_to_a_thousandth_of_its_noise``, ``tests/score_quadratic.py``

The change at 802e293 (a cubic surface on 89 points with its fit residuals as misfit, and each die's
weight taken afresh at every pass) was given to a fresh reviewer with the architecture, who ran the
separation on copies of the R and L populations of five seeds with two cores. Its seven findings and
what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Fault shown
     - Severity
     - Fix, or where it stands
     - Covered by
   * - G1
     - The R nfet U0 fast leg came out low on five seeds (-4.3, -7.0, -2.1, -11.4 and -11.6%, mean
       -7.29% against a predicted 5.07% over the square root of 5). With and without within-die
       deltas, the die averages less the modelled shift trend with the die delta (slope error
       -0.058 +- 0.021 in R nfet U0, -0.036 +- 0.013 in L nfet U0, +0.047 +- 0.018 in R pfet XL),
       because 1/2 sum H_aa s_a is held at its value at zero while the curvature moves over the die
       range.
     - high
     - Not fixed. Moving the shift with each die's delta needs the Hessian's diagonal at die points
       away from zero, about 640 more copies a flavour, which stage 2 R's budget row does not hold.
       Listed as ``miss:review:mean_shift_slope``.
     - the seed study's mean errors in ``reports/separation.md``
   * - G2
     - The seed study took a separation made at 6c31d43 on the old surface and averaged it with
       new ones (nfet XL slow leg -9.27% against -0.46% from the new code on the same seed).
     - medium
     - ``separation.json`` records the points, checks and terms of its surface, and the report
       refuses a seed, or the fixed seed's row, separated on another.
     - ``test_seed_study_without_a_seeds_separation_or_with_another_seeds_fails``,
       ``test_seed_study_gives_each_seed_and_each_legs_mean_over_the_seeds``
   * - G3
     - The bench's drawn-delta diagnostic passed with the quadratic surface put back, because its
       bound was in noise sds, which include the misfit.
     - medium
     - The gap is held to 0.5% of each variable's rms leg (0.3% with the quartic, 1% with a
       cubic, 7% with the quadratic on the fixed seed's R population).
     - ``_solved_deltas_without_within_die_deltas_follow_the_drawn_ones``
   * - G4
     - The misfit was set by the design's edge points, 0.34 to 1.74 times the surface's error at the
       dies, and that error is mostly a common offset rather than noise.
     - medium
     - The misfit is measured at 24 die-like check points, off the design. With the quartic the
       error at the dies of the populations without within-die deltas of 1074075 is 0.8 to 2.5 times
       it (R, L and SL), and a cubic's misfit at the same checks is 3 to 14 times larger (median 8).
       The offset form is not modelled.
     - the quartic's misfit test, and the floor-scaling test, which moves no figure
   * - G5
     - Four reverted parts passed every test: legs with one shared noise, the misfit not passed to
       the prediction, the settled check's gradient off by 10, and the alternation without its warm
       start.
     - low
     - Tests for the first three. The warm start only saves evaluations, because a cold start
       reaches the same minimum, so it has none.
     - the per-die noise check in ``test_separation_of_a_quadratic_population...``, the misfit
       check in ``test_the_summary_that_a_run_writes_makes_a_report``,
       ``test_settled_check_holds_a_die_to_a_thousandth_of_its_noise``
   * - G6
     - R at seed 777 had reference deck noise of 2.03e-9 and 2.08e-9 V against floors of 2e-9 V.
     - low
     - Every floor is 1.5 times the largest deck noise of the fixed seed's three flavours and of R
       and L at four other seeds.
     - the deck-noise warning of ``imsep population`` and the report's table
   * - G7
     - On the synthetic quadratic population the EOT slow legs average +0.49 (nfet) and +0.74 (pfet)
       predicted sds over 30 seeds, 3 to 4 standard errors. The cause was not found.
     - low
     - Listed as ``miss:review:synthetic_eot_slow_leg``.
     - ``tests/score_quadratic.py``

The reviewer found the settled check's largest gradient 1.9e-4 against 1e-3, ``least_squares`` never
past 11 evaluations, every seed within all three bounds, and the seed study's mean equal to its own
calculation. It did not check SL, any ngspice run, CI, the budget or the documents.

The change as built at 1074075 (the quartic on 113 points with its misfit at 24 check points, each
die's weight held where its first solve put it, the within-die fit's rounding stop, the SL benches)
went to a second fresh reviewer with the architecture, who ran the separation on copies of the
fixed-seed populations with two cores and simulated 22 points off the die design. Its four findings:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Fault shown
     - Severity
     - Fix, or where it stands
     - Covered by
   * - H1
     - The SL hysteresis width at 100 kOhm under the latch and 45 kOhm loads was heavy-tailed
       (excess kurtosis 18.5 nfet, 21.9 pfet, widths 29.8 to 118.9 mV against a median of 38.1 mV),
       its within-die variance 3.54 (nfet) and 2.39 (pfet) times the model's, and SL's PHIG within
       came out +12.46% and +12.35%, 13.8 and 13.0 predicted sds off, inside the 20% bound.
     - high
     - The input pair ran out of current at the folds once a latch mismatch moved the S curve. No
       pair of latch and load resistors held both the worst-case check and a kurtosis below 1, so SL
       also takes a 75 kOhm tail (45 kOhm loads, 70 kOhm latch): kurtosis 0.86 and 0.44, and SL
       gives 3.73%, 6.08% and 2.33%. The width's variance is still 1.27 (nfet) and 1.10 (pfet) times
       the model's and SL pfet PHIG within is 6.1 predicted sds off, listed as
       ``miss:review:sl_hysteresis_width``. The report names every item past four predicted sds.
     - ``test_far_items_take_more_than_four_predicted_sds_either_way``, the report's list, and the
       trials in ``doc/matching.rst``
   * - H2
     - The misfit is measured at check points that reach at most 0.64 of the die range, while the
       quartic's error at the R dies of the population without within-die deltas is 0.9 to 1.0
       misfits below 0.3 of the range, 2.2 to 2.3 from 0.6 to 0.9 and 9.4 to 12.4 past it. Two
       fixed-seed dies lie past the range (pfet PHIG of die 97 at 1.087, pfet EOT of die 0 at 1.015),
       and die 97's solved pfet XL in that population is 12 noise sds off.
     - medium
     - Not fixed. Doubling or zeroing the misfit moves no leg of the population by more than 0.05
       points on the fixed seed. The report names every solved delta past the range, and the
       fault stands as ``miss:review:misfit_at_tails``.
     - ``test_a_solved_delta_just_past_the_die_range_is_named``
   * - H3
     - Taking each die's weight afresh at every pass passed every test. The first-pass deltas of R
       differ from the final ones by up to 2.77 noise sds, and weights at the final deltas move the
       nfet PHIG fast leg by 1.55 points.
     - medium
     - A test holds the weight at zero in the first pass and at the first solve's deltas after it.
       Taken at the final deltas the alternation did not settle on L, which is why it is held.
     - the weight check in ``test_separation_of_a_quadratic_population...``
   * - H4
     - ``ROUNDED_DECREMENT`` at 1e-3 passed every test, because the test sets it before it checks.
     - low
     - The test pins its value first.
     - ``test_within_fit_stops_on_a_step_that_rounding_hides_only_below_its_decrement``

The reviewer reproduced every fixed-seed figure, found no seed population of 777, 20261221 or 101 with
a die past the range, and no fit that the rounding stop ended far from its maximum, though it built
no such case. It did not check the other seeds' separations, the SL operating points beyond their
flags, the K prediction beyond the recovered values, ``tests/score_quadratic.py``, the floors, CI or
the documents.
