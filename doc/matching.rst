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
       resistor, 200 kOhm loads to the supply, inputs around 0.45 V. The output difference is forced
       by a swept source, and a 1 MOhm current-controlled source sets the input difference that
       holds it.
     - Upward and downward trip points, giving W = up - down and S = (up + down)/2
   * - Linear-region pair
     - Two devices at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V
     - ln(I1/I2)

Iin is 10 nA for R, 50 nA for L and 300 nA for SL (see below). The die-level observables, which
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
   * - Iin of 50 nA for L and 300 nA for SL
     - The diodes must clear 4 kT/q by three sigmas of planted PHIG (64 mV). At 10 nA the L diodes
       sit at 125 to 127 mV and the SLVT ones at 68 mV, and SLVT leaks 1.4 nA (nfet) and 1.9 nA (pfet)
       at Vgs = 0, more than Iin/10.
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
be saturated (the diodes, the four cascode devices at each current, and the hysteresis devices at
the samples nearest the two folds) must have abs(Vds) of at least 4 kT/q. The linear-region devices
sit at 50 mV by definition and are not held to it. The checks run on the nominal die, which must
pass, and on a die whose every transistor is three sigmas fast in PHIG, whose failures are printed
and stand on the open list (``miss:operating:SL``). The simulated copies report every diode and
cascode device that falls below 4 kT/q. At 125 C the SLVT benches fail by name (pfet leakage of
46.9 nA against 30 nA, and diodes near 100 mV against 137 mV), as finding R4 expects.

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
