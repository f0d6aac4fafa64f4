Separation of stage 2
=====================

``imsep separation`` turns the observables of a flavour's two populations into within-die sigmas and
die-to-die legs. It reads only the observables that ``imsep population`` wrote, never the drawn deltas,
and follows the backward propagation of variance of the architecture: observed spreads are written as
sums of sensitivity products times parameter variances, and the variances are solved for. Unlike the
architecture's first-order model, ours carries second-order terms, because the first-order one did not
hold on the simulated population.

Why second order
----------------

On the R population (100 dies, K = 6) the first-order fit recovered within-die U0 at 3.85, XL at 6.76
and pfet PHIG at 4.91 times the planted sigmas, although every diagonal of the pooled covariances
agreed with the first-order model within 3%. In whitened coordinates the pooled covariances had
directions with 38 (nfet reference), 149 (nfet cascode) and 176 (pfet cascode) times the modelled
variance. These directions carry the U0 and XL information, and the Wishart likelihood weighs them
heavily. A probe that regressed the observables on the drawn deltas found the residual quadratic:
mismatch products within one structure (the cascode's ln ratio at 1 uA has -174 per V squared along
the N3-N4 PHIG mismatch) and products of a die delta with a within-die one.

Model
-----

Each structure's within-die covariance is modelled as

* the first-order part, the sum over its transistors of g g^T sigma^2, where each die's gradient is
  moved to g + H d by its solved die delta d through the structure's Hessian H, and the mean over the
  dies is taken,
* the second-order part, 1/2 sum over variable pairs of H_ab H_ab^T sigma_a^2 sigma_b^2, the covariance
  of 1/2 x'Hx for normal deltas,
* a fixed floor, the square of each observable's resolution (``matching.RESOLUTION``). Results print
  twelve digits, so a floor is the convergence error of one copy's solve. Copies that are alike in one
  deck share their Newton path and agree far closer than that, so the error is measured on the same
  copies solved twice, in their die's decks and each in a die of its own, on the first twenty dies of
  each population (``population.deck_noise``). Two dies gave figures that moved by 2 to 50 times from
  one pair of dies to the next. The floor of a cascode or hysteresis observable is 1.5 times the rms
  of the difference over the square root of 2, the largest of R, L and SL. The reference devices and
  the linear pair have every node held by a source, and their noise is far smaller. Their floors keep
  the values that six printed digits gave (3e-7 V on Vgs, 3e-5 on ln Idlin), because with floors of
  1e-6 V, 1e-7 V or 1e-8 of each value the die solves of R stop on their step count. So for these two
  structures the floor is a regularisation of the die solve's weight, not deck noise, and it stands in
  ``signoff/pending`` as ``miss:review:reference_floor``.

The eight variances are fitted by Fisher scoring on the Wishart likelihood, from a non-negative
least-squares start of the first-order part, and kept at or above zero.

The Hessians are central second differences over every pair of a structure's variables, each variable
moved by one planted within-die sigma (PHIG 15 mV, U0 3%, XL 0.5 nm). EOT has no within-die spread, so
its step is one die-to-die leg (10%): at 2% its die-by-within terms, taken out to EOT deltas of 35%,
left nfet EOT a within-die sigma of 10.6% of its leg.

Die deltas and legs
-------------------

Local Hessians extrapolate badly over the die range, so the die averages come from a response
surface. Every transistor of a copy takes the same delta on a three-level design of the four
parameters (81 points, PHIG 52.5 mV, U0 10.5%, XL 3.5 nm, EOT 35%, 3.5 times the largest planted
leg), and a quadratic in the four deltas is fitted to each die-level observable by least squares. With
the local Hessians the worst leg of the population without within-die deltas was 43.6%. With the
surface it is 3%. The within-die mean shift, 1/2 sum H_aa sigma_a^2, is added to every die average.

Each die's eight deltas are solved by Gauss-Newton steps of its own, weighted by the inverse
within-die covariance of the averages and started from the first-order solution. A step is halved
where it would raise that die's misfit. The within-die fit and the die solve alternate until the die
deltas move by less than a thousandth of their solve noise. The legs are then fitted by maximum
likelihood as a split normal convolved with the solve noise.

The static deck puts 1e13 Ohm from every node to ground, which the architecture's simulation layer
rules out for the cells because it would swamp their leakage. Here it moves the leakage check by 0.7%
and the pfet ln ratio at 10 nA by 2.25e-5. Copies whose devices differ by a die-to-die spread, as in
the planted fault, left a singular matrix at a 10 uA cascode under every stepping method without it.

Figures
-------

===================  ===============================================================================
Figure               Meaning
===================  ===============================================================================
``d2d_error_pct``    worst relative error of the 16 legs of both populations; a leg fitted at zero
                     counts as -100%
``wid_error_pct``    worst relative error of the six within-die sigmas planted above zero
``zero_wid_pct``     worst within-die sigma where none was planted (all eight of the population
                     without within-die deltas, and EOT in the population) over the smaller planted leg
``stale_sigmas``     sigmas of the flavour that differ from ``models/sigmas.toml`` by more than one unit
                     of their fourth digit, all 24 when the file is missing or does not read
===================  ===============================================================================

Each worst fails on NaN. ``make release`` writes the flavours whose figures meet their bounds into
``models/sigmas.toml`` with the command, commit and base seed of the run, and takes a flavour that
misses out of the file. At 6c31d43, on the populations of 2c3117d, R gave 7.82%, 5.38% and 4.49%
and L 7.71%, 5.59% and 5.30%, both set by the nfet XL slow leg and nfet XL and EOT within. SL gave
46.77% (the pfet U0 slow leg of the population without within-die deltas), 3.26% and 6.19%, so it
is left out and stands in ``signoff/pending``. ``reports/separation.md`` has every recovered value.

A population can be drawn from another base seed to score the method on draws it was never run on.
On base seed 20261221, ``imsep population --flavour R --seed 20261221`` at 184ddd1 reran dies 24 and
38, and the separation at 6c31d43 gave 9.27%, 2.42% and 1.80%.

The planted fault ``tests/faults/die_delta_per_transistor.patch`` gives each transistor the die delta
of another die. In signoff's faults check of the clean-clone CI run of c0ef2e6, the population without
within-die deltas then gave ``zero_wid_pct`` 186.5%.
