Matching circuits of stage 2
============================

Stage 2 separates die-to-die from within-die variation with circuits whose outputs depend on how
well their transistors match. We follow the text of "Extraction of Device Variation Using Circuit
Variation Analysis" (sections "Cascode current source", "Inter- and intra-die variation separation",
"Differential amplifier stage" and "Characteristic features of the hysteresis"). Its figures were
lost, so the schematics below are our own reading of that text. Every structure is built from kit
devices of one fin, in an nfet version and a pfet version mirrored below ground, at TT and 25 C.

Each transistor of a copy gets a model card of its own, the kit's TT card with PHIG, U0, XL and EOT
replaced (``imsep.variation.matching.copy_cards``). A deck therefore carries one card per varied
transistor, and a transistor with no delta uses the nominal card.

Structures
----------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Structure
     - Devices and bias
     - Observables
   * - Reference device
     - One device at L = 20 nm (``short``) and one at 40 nm (``long``). Each is diode-connected on a
       swept node, and read where its current crosses Iin and 10 Iin, and a second instance of the
       same card sits at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V.
     - Vgs at Iin, swing (Vgs at 10 Iin less Vgs at Iin, volts a decade), ln Idlin
   * - Cascode current source
     - N3 diode-connected with N1 stacked on it, also diode-connected, fed with Iin. N4 mirrors N3
       and N2 cascodes it from the input node, with its drain at the supply. Built at Iin, 1 uA and
       10 uA.
     - Vin/2 and ln(Iout/Iin) at each current
   * - Differential stage with hysteresis
     - Input pair N1 N2 on a 150 kOhm tail resistor, cross-coupled pair N3 N4 on a 600 kOhm tail
       resistor, 200 kOhm loads to the supply, inputs around 0.45 V. SL has a 75 kOhm tail, 70 kOhm
       under the latch and 45 kOhm loads. The output difference is forced by a swept source, and a 1 MOhm
       current-controlled source sets the input difference that holds it.
     - Upward and downward trip points, giving W = up - down and S = (up + down)/2
   * - Linear-region pair
     - Two devices at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V
     - ln(I1/I2)

Iin is 10 nA for R, 50 nA for L and 700 nA for SL (see below). The die-level observables, which
the die-to-die solve averages over a die's copies, are the reference device's six figures, Vin/2 at
each current and W.

The input against the forced output difference of the hysteresis stage is an S. The two sweeps run
from zero to plus and minus 200 mV in 2 mV steps, and the trip points are the vertices of parabolas
through the three samples at the S's one local minimum and one local maximum. Forcing the output
keeps every point of the sweep on a single solution, where a sweep of the input would jump at each
fold. Mismatch in N3 and N4 moves the S along the output axis, so both folds can lie on one side of
zero. A sweep that does not show exactly one fold each way fails by name.

Where we depart from the document
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Departure
     - Reason
   * - Iin of 50 nA for L and 700 nA for SL
     - The diodes must clear 4 kT/q by three sigmas of planted PHIG (64 mV). At 10 nA the L diodes
       sit at 125 to 127 mV and the SLVT ones at 68 mV, and SLVT leaks 1.4 nA (nfet) and 1.9 nA (pfet)
       at Vgs = 0, more than Iin/10. SL goes on to 700 nA because its cascode's lower device N4 must
       also clear 4 kT/q at three sds of its own Vds (see "SL bias" below).
   * - Latch loads of SL
     - With the loads of R and L the SLVT latch devices sit at 125 mV at the folds, and three sds of
       their own Vds take 61 mV off that (see "SL bias").
   * - Reference swing in diode connection
     - Vgs at 10 Iin less Vgs at Iin on the same diode, rather than stage 1's swing at a fixed drain
       of 50 mV, because a drain of 50 mV is below 4 kT/q.
   * - Resistive loads and tails in the hysteresis stage
     - With ideal tail currents the operating point of several copies did not converge. The
       resistors carry no variation.
   * - Linear-region pair
     - Not in the document. At 10 nA a one-sigma U0 or XL shift moves a mirror by under 1 mV
       against 15 mV for PHIG, so without it the within-die U0 and XL sigmas are not identifiable.
   * - Three decks a die
     - The static structures (one operating point), the reference diodes (one sweep) and the
       hysteresis stages (two sweeps) are separate decks, because every point of a sweep solves every
       structure of its deck. The diode and hysteresis sweeps of six copies took 1.26 s in one deck,
       and 0.30 s and 0.29 s apart.

Operating points
----------------

Each structure checks its own operating point and fails by name where it does not hold. A device
of the kit card at Vgs = 0 and abs(Vds) = 0.7 V must leak at most Iin/10, and every device meant to
be saturated (the reference diodes, the four cascode devices at each current, and the four
hysteresis devices at each of the two folds) must have abs(Vds) of at least 4 kT/q (102.8 mV at
25 C). The linear-region devices sit at 50 mV by definition and are not held to it. A missing or
non-finite value fails its check.

The hysteresis devices are read at the fold itself. The fold's position along the forced output
is the vertex of the parabola through the three samples around it (the same parabola that gives
the trip point), and each device's Vds is read at that position on the parabola through its own
three samples. Read at the sample nearest the fold, a Vds jumps by a whole 2 mV step of the sweep
whenever a delta moves the fold past a sample, and a finite difference across that jump is no
sensitivity.

The checks run on three dies:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Die
     - What it must hold
   * - Nominal
     - Every check, or ``imsep population`` stops.
   * - Three sigmas fast in PHIG
     - Every transistor moved by 64 mV, die-to-die and within-die together. Its misses are printed
       and stand on the open list (``miss:operating``).
   * - Three sds of each device's own Vds
     - Each saturated device at its nominal abs(Vds) less three sds of its own Vds. Its misses are
       printed and stand on the open list (``miss:worst_vds``).

The fast die moves every transistor alike, so it never applies the mismatch that sets a
cascode's lower device. N4's Vds follows the PHIG of N1, N2 and N4 almost one for one (+14.1,
-14.4 and +14.5 mV for 15 mV each in the R nfet cascode at 10 nA), so its sd is about 28 mV and
three of them take 86 mV off, where the fast die takes 59.5 mV. The sd of a device's Vds is built
from its sensitivities g to every parameter p of every transistor t of its copy:

.. math::

   \sigma^2 = \sum_{t,p} (g_{tp} \, \sigma_{w,p})^2 + \sum_p (G_p \, \ell_p)^2, \qquad G_p = \sum_t g_{tp}

where sigma_w is the planted within-die sigma and l_p the planted die-to-die leg on the side that
lowers abs(Vds). The die delta moves every transistor of the copy alike, so its sensitivity is the
sum G_p. The g come from the sensitivity decks, which print every Vds, so they are measured in the
same runs as the observables' sensitivities (``matching.vds_sensitivities``). A test builds the die
at the linear three-sd point of the R nfet cascode's N4 and simulates it: N4 sits at 113.4 mV
against the predicted 112.9 mV, from 199.0 mV nominal.

A miss of the worst-case check does not stop ``imsep population``, because the recovery rows, not
the operating check, decide whether a flavour's sigmas are written. The simulated copies also
report every diode and cascode device that falls below 4 kT/q. The least margins at this bias, from
``imsep population`` at 1074075 (R and L) and e20a565 (SL):

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - Flavour
     - Iin
     - Three sigmas fast in PHIG
     - Three sds of its own Vds
   * - R
     - 10 nA
     - 121.2 mV, pfet cascode.sub N3 (17.9%)
     - 109.2 mV, pfet cascode.sub N4 (6.2%)
   * - L
     - 50 nA
     - 106.0 mV, pfet cascode.sub N3 (3.1%)
     - 89.9 mV, nfet cascode.sub N4 (-12.6%)
   * - SL
     - 700 nA
     - 112.9 mV, nfet hysteresis N3 at the downward trip (9.9%)
     - 105.1 mV, nfet cascode.sub N4 (2.3%)

L misses at its N4s (nfet 89.9 mV, pfet 94.6 mV, ``miss:worst_vds:L``) and keeps its bias. At 125
C the SLVT benches fail by name, as finding R4 expects: the pfet diodes sit at 135.9 mV against
137.2 mV, while the pfet leakage (46.9 nA) now stays below Iin/10.

SL bias
-------

The specification runs every mirror at 10 nA. SLVT leaks more than a tenth of that at Vgs = 0,
so SL ran at 300 nA, where the fast die left 4 kT/q (96.5 mV in the nfet diodes, 73.0 mV in the
latch at its folds). The SL benches alone were changed until the nominal die, the fast die and the
worst-case check all held. R and L keep their benches, because their committed sigmas come from
them.

The cascode and the reference diodes follow Iin, and the least of them is the nfet cascode's N4
at Iin. Three sds of its own Vds take 85.3 mV off it at every current tried:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Iin
     - N4 nominal
     - N4 worst case
     - Short diode worst case
   * - 300 nA
     - 164.8 mV
     - 79.5 mV
     - 95.5 mV
   * - 600 nA
     - 185.5 mV
     - 100.2 mV
     - 116.8 mV
   * - 650 nA
     - 188.0 mV
     - 102.7 mV
     - 119.4 mV
   * - 700 nA
     - 190.4 mV
     - 105.1 mV
     - 121.9 mV
   * - 800 nA
     - 194.9 mV
     - 109.6 mV
     - 126.4 mV

700 nA is the lowest of these that holds, and it stays apart from the cascode's fixed 1 uA so that
the two currents give different observables. The leakage (1.4 nA nfet, 1.9 nA pfet) is far below
Iin/10.

The hysteresis stage is biased by its resistors alone, so Iin does not move it. A latch device at
a fold has the fold's output difference y across it less than its own Vgs, so its Vds is Vgs - y.
A stronger latch (more current under it, or larger loads) moves the folds out to a larger y, and a
weaker one loses the hysteresis, first in the pfet at its slow corner. Both resistors must
therefore come down together, which raises the latch current and its Vgs at a similar loop gain.
Every candidate was also run on the 81 points of the die-response design (every die delta out to
3.5 legs), where a point without both folds would stop ``imsep population``. The figures are the
least latch or input-pair device at the folds (nfet in every row):

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Latch
     - Loads
     - Worst case
     - W nominal, nfet and pfet
     - Die-response design
   * - 600 kOhm
     - 200 kOhm
     - 63.5 mV
     - 3.65 and 2.75 mV
     - pfet W down to 0.43 mV
   * - 300 kOhm
     - 200 kOhm
     - 57.6 mV (N1)
     - 14.1 and 13.9 mV
     -
   * - 150 kOhm
     - 200 kOhm
     - nominal die fails (78.5 mV)
     - 30.7 and 32.0 mV
     -
   * - 1.2 MOhm
     - 200 kOhm
     - a sensitivity deck lost its folds
     -
     -
   * - 600 kOhm
     - 100 or 400 kOhm
     - a sensitivity deck lost its folds
     -
     -
   * - 150 kOhm
     - 50 kOhm
     - 104.0 mV
     - 17.9 and 6.5 mV
     - pfet folds lost
   * - 120 kOhm
     - 40 kOhm
     - 113.7 mV
     - 18.3 and 3.5 mV
     - pfet folds lost at 16 points
   * - 120 kOhm
     - 50 kOhm
     - 102.7 mV
     - 30.0 and 15.5 mV
     - both folds everywhere
   * - 100 kOhm
     - 40 kOhm
     - 112.6 mV
     - 29.2 and 10.3 mV
     - pfet folds lost at 1 point
   * - 100 kOhm
     - 45 kOhm
     - 106.8 mV
     - 36.8 and 18.2 mV
     - pfet W down to 4.9 mV
   * - 100 kOhm
     - 50 kOhm
     - 102.0 mV
     - 43.2 and 25.4 mV
     - pfet W down to 11.9 mV
   * - 70 kOhm
     - 40 kOhm
     - 111.5 mV
     - 62.9 and 31.7 mV
     - pfet W down to 11.6 mV
   * - 50 kOhm
     - 30 kOhm
     - 126.9 mV
     - 72.7 and 25.0 mV
     - nfet W up to 107 mV

We first took 100 kOhm and 45 kOhm, the largest resistors that hold the worst-case check and keep both
folds on every point of the design. In the fixed-seed SL population at that bias the width's
within-die deviations were heavy-tailed (excess kurtosis 18.5 nfet and 21.9 pfet, one copy 63.8 mV
off its die mean against an sd of 7.3 mV), its within-die variance was 3.5 (nfet) and 2.4 (pfet) times
the second-order model's, and the fit took SL's PHIG within-die sigma 12.5% high, 13.8 predicted sds.
The cause is the input pair running out of current at a fold. The latch drew about 3.6 uA against
about 1.8 uA in the tail, and a latch mismatch moves the S curve along the output axis, so the pair
must carry about the latch offset over the load resistance on top. In the worst copy (nfet die 56,
copy 0, W 118.9 mV, N3 and N4 about 80 mV apart in PHIG) N2 carried the whole tail at the downward
fold. Against a latch offset alone, W went from 36.8 mV to 39.0, 48.8, 78.6 and 122.6 mV at 20, 40,
60 and 80 mV.

No pair of latch and loads met both the worst-case check and a kurtosis below 1, scored over the
hysteresis decks of the same 100 dies and 6 copies:

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Loads
     - Latch
     - Kurtosis, nfet and pfet
     - Worst case
   * - 45 kOhm
     - 100 kOhm
     - 18.5 and 21.9
     - 106.8 mV
   * - 50 kOhm
     - 150 kOhm
     - 13.2 and 3.9
     - 104.0 mV
   * - 55 kOhm
     - 150 kOhm
     - 8.1 and 2.9
     - 99.6 mV
   * - 60 kOhm
     - 200 kOhm
     - 2.06 and 0.73
     - 97.7 mV
   * - 70 kOhm
     - 200 kOhm
     - 1.04 and 0.44
     - 91.1 mV
   * - 80 kOhm
     - 200 kOhm
     - 0.61 and 0.23
     - 85.9 mV

The tail resistor sets the current the pair has to give, so SL also takes a 75 kOhm tail, with
45 kOhm loads and 70 kOhm under the latch. Over the same draws the kurtosis is 0.86 (nfet) and 0.44
(pfet), the largest within-die deviation of W is 9.6 mV, the worst case of the hysteresis devices
106.8 mV and the fast die 112.9 mV, and both folds are kept in all 600 copies and at every point of
the die-response design. The median widths over the population are 35.6 mV (nfet) and 22.3 mV (pfet).

Results and failed decks
------------------------

Every result is printed with ``print`` at ``numdgt`` = 12, because ``echo`` prints six digits whatever
``numdgt`` says (0.0411523 against 4.115226300410e-02), and ln Idlin, at about -11.7, then moves in
steps of 1e-4. The diode's Vgs at Iin and 10 Iin is found in the deck as a cubic in the log current
through the four samples around the level (``decks/matching_crossing.sp``), because ``meas`` rounds
its result to seven digits, and a straight line between the 2 mV samples left an error that follows
the crossing as a parameter moves. With the straight line the nfet swing's second derivative in PHIG
came out at -0.0246 1/V against -0.0302 from a 20 uV sweep, and with the cubic at -0.0315 (a 50 uV
sweep gave -0.0316). A level that the sweep does not cross, or a cubic that leaves the two samples
around the level, stops the run.

A die deck that fails its operating point is never dropped and never drawn again, because the
whitened draws would lose their covariance. It is run again cut into one deck for each copy, device
type and structure. On base seed 20261221 the static decks of R dies 24 and 38 failed gmin
stepping, source stepping and the transient operating point, and so did the nfet cascode of die 24's
copy 4 alone (its N2 67 mV slow in PHIG, at 10 nA), whose nodes went to NaN from the nominal
guesses. A cascode cut that still fails is therefore solved by continuation in its copy's own
deltas, at 0.25, 0.5, 0.75 and 1 of them, each step's ``.nodeset`` taken from the nodes that the step
before solved (``population.CONTINUATION``). That copy settled at Vin = 0.429 V with its N4 at
119 mV, against the nominal guess of 190 mV. A cut of another structure that still fails stops the
population by die, copy and structure. The summary and ``reports/separation.md`` count the reruns.

Sensitivities
-------------

Each transistor's parameter is moved by plus and minus a quarter of its planted within-die sigma
(3.75 mV, 0.75%, 0.125 nm) and EOT by 0.5%, one transistor a copy, and the central difference is
its sensitivity in SI units. A run at half the step estimates the bias of the full step as 4/3 of
the difference. In subthreshold a diode's Vgs follows PHIG almost one for one, and the R nfet
reference at 10 nA gives 0.978 V/V, which a test holds between 0.9 and 1.02.

Population and K
----------------

``config/population.toml`` plants the within-die sigmas and the die-to-die legs, each with its
reason, and K. A die draws one delta per type and parameter from a split normal, whitened leg by
leg, and every transistor of every copy adds its own delta, whitened per type over the population.
The second population keeps the same die deltas and has no within-die deltas.

K is the smallest count at which three times every predicted spread of a recovered sigma stays below
20% of its planted value, die-to-die legs included, and EOT's within-die sigma, planted at zero,
stays below 10% of its smaller die-to-die leg at three predicted sigma. The within-die spread comes
from the Fisher information of the Wishart likelihood of the pooled covariances, and a leg's spread
from the part of its likelihood's spread that the die solve's noise leaves once the legs are
whitened. At 100 dies the plain spread of a leg is about 10%, which no K could bring under the
bound. ``imsep population`` fails when ``copies`` is below the K that a flavour needs.
