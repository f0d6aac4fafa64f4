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
  one pair of dies to the next. A floor is 1.5 times the rms of the difference over the square root
  of 2, the largest of R, L and SL. The reference devices and the linear pair have every node held by
  a source, so their floors are a few nV (2e-9 V on Vgs, 2e-10 on the pair's ln ratio).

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
leg), and at half that range on every axis and in every plane of two parameters (32 more points). A
quartic in the four deltas is fitted to each die-level observable by least squares. On these points
x_a x_b^3 can not be told from x_a^3 x_b, so one of each such pair is left out and the quartic has 64
terms. The surface's misfit is the rms of what it leaves at 24 more points, drawn normal with the
largest planted leg as sd (``matching.die_checks``), because the design's points take only two sizes
of delta and many higher terms pass for the quartic's own there. The within-die mean shift, 1/2 sum
H_aa sigma_a^2, is added to every die average.

Each die is weighted by the inverse of its own covariance of the averages: the within-die model
above with the die's gradients moved by its delta from the first pass, over K, plus the misfit squared,
which the copies do not average down because it is a function of the die delta. Each die's eight
deltas are solved by ``scipy.optimize.least_squares`` on its own, from the first-order solution, in
deltas scaled to its solve noise, and it stops on scipy's own tolerances. A die that meets them in no
more than 400 evaluations must then pass a settled check, in which the weighted misfit, differenced
along each delta by the model itself, may fall by at most a thousandth of a noise sd. A die that fails
either stops the separation by name. A die's solve noise is (J'WJ)^-1 with its own weight W and its
own slopes J at its solution. The within-die fit and the die solves alternate until no die delta moves
by a thousandth of its own noise. The legs are then fitted by maximum likelihood as a split normal
convolved with each die's own solve noise. The predicted spread of each leg, and so the choice of K,
takes the noise of a die at zero with the misfit added.

The weight is taken where a die's first solve put it, and not afresh at every pass, because on L the
alternation then settled by only 15% a pass (die 60, nfet PHIG) and did not settle in 30 passes. The
within-die fit stops on a Newton decrement of 1e-9, or below 1e-6 where a full step does not raise the
likelihood: the SL population stopped at decrements of 2e-7 to 6e-9, steps of about a thousandth of
an sd, along which its log-likelihood of 75373 moved by 6e-7 either way.

Why a quartic and each die's own noise
--------------------------------------

On every seed tried the nfet XL slow leg of R and L came out low, 3 to 5 predicted sds, with the
quadratic surface and one noise for every die (``doc/design_review.rst``, E25). A diagnostic that read
the drawn die deltas, which the separation itself never does, showed the cause on the R population
without within-die deltas of 95ba150. There the die averages are the response itself, yet the solved
nfet XL deltas lay 445 noise sds from the drawn ones, correlated -0.31 with them (shrunk towards
zero), and every other delta 41 to 93 sds off. A full cubic in the drawn deltas explained 98.5 to
99.9% of the quadratic surface's misfit on every die-level observable, mostly EOT cubed, XL squared
times EOT and PHIG cubed. In that population the rms gap between solved and drawn deltas was up to 7%
of a variable's rms leg with the quadratic, 1% with a cubic and 0.3% with the quartic, and the unit
tests hold it below 0.5% on CI's own R population.

Counting the misfit as noise gives the population without within-die deltas a weight that the floors
no longer set (``miss:review:floor_weights`` listed SL moving from 41% to 59% with them), and the unit
tests hold every figure of R to within a point with any structure's floors halved or doubled. It also
needs a small misfit. A cubic's misfit, counted as noise, took the SL nfet XL slow leg to -49.6% and
left no K that held its predicted spread. At the checks of 1074075 a cubic's misfit is 3 to 14 times
the quartic's (median 8), and with the quartic SL needs K = 4. At the dies of the populations without
within-die deltas the quartic's error is 0.8 to 2.5 times its misfit at the checks.

Each die's own weight and noise were adopted because they made the synthetic quadratic population no
worse: over ten seeds (``tests/score_quadratic.py``) its legs' RMS error was 0.64 to 7.91 predicted sds
before the change (95ba150, worst the EOT legs, whose noise moves with the die's EOT), 0.52 to 1.36
with the weight taken afresh at every pass (6faf020) and 0.52 to 1.44 with it taken at the first pass.

Whether the within-die mean shift is right was open (``miss:review:width_bias``). On CI's R population
the die averages less the surface at the drawn die deltas average to the modelled shift within 0.16 of
a standard error on every die-level observable, while leaving the shift out puts the hysteresis width
1.8 standard errors off. The unit tests hold both. The shift is held at its value at zero, while the
curvature it comes from moves over the die range, and over five seeds this left the R nfet U0 legs low
(``miss:review:mean_shift_slope``).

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
misses out of the file. ``imsep separation --flavour R --flavour L --flavour SL`` at 926987b, on the
populations of 1074075 (R and L) and e20a565 (SL), gave R 6.88%, 5.19% and 4.27%, L 6.54%, 5.85% and
5.41%, and SL 3.73%, 6.08% and 2.33%, so all three are written. ``reports/separation.md`` has every
recovered value, and names each item more than four predicted sds off and each solved die delta past
the die response's range.

A population can be drawn from another base seed to score the method on draws it was never run on.
``reports/separation.md`` has a seed study of R and L at four other seeds beside the fixed one, each
population and separation at 1074075. It is a score read at each review, and CI runs the fixed seed
alone.

The planted fault ``tests/faults/die_delta_per_transistor.patch`` gives each transistor the die delta
of another die. In signoff's faults check of the clean-clone CI run of c0ef2e6, the population without
within-die deltas then gave ``zero_wid_pct`` 186.5%.
