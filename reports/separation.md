# Stage 2: matching circuits and the virtual population

Every figure below comes from `imsep population` runs on this machine's ngspice, one a flavour, at TT and 25 C:

| Flavour | Command | Commit | Date | ngspice seconds: sensitivities, Hessians, die response, populations |
|---|---|---|---|---|
| R | `imsep population --flavour R` | 0e6f361 | 2026-12-21 | 13, 91, 32, 299 |
| L | `imsep population --flavour L` | 0e6f361 | 2026-12-21 | 13, 91, 33, 234 |
| SL | `imsep population --flavour SL` | 0e6f361 | 2026-12-21 | 13, 88, 34, 235 |

The ngspice seconds are those of each deck's own run, also where a rerun found it in the cache.

## Structures

Every device has one fin. Each structure is built in an nfet and a pfet version, the pfet one mirrored below ground, and every transistor of a copy has a model card of its own.

| Structure | Devices and bias | Observables |
|---|---|---|
| Reference device | one device at L = 20 nm and one at 40 nm, each diode-connected at Iin and 10 Iin, and at the linear bias | Vgs at Iin, swing (Vgs at 10 Iin less Vgs at Iin), ln Idlin |
| Cascode current source | N1 over N3 diode-connected at Iin, 1 uA and 10 uA, N2 over N4 with the output at the supply | Vin/2, ln(Iout/Iin) at each current |
| Differential stage with hysteresis | input pair N1 N2 on a 150 kOhm tail, cross-coupled N3 N4 on 600 kOhm, 200 kOhm loads, inputs about 0.45 V | trip points of the DC transfer, W = up - down, S = (up + down)/2 |
| Linear-region pair | two devices at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V | ln(I1/I2) |

Iin is R 10 nA, L 50 nA, SL 300 nA. The die-level observables are the reference device's six figures, Vin/2 at each current and W.

## Operating points

Leakage at Vgs = 0 must be at most Iin/10 and every saturated device's abs(Vds) at least 4 kT/q (102.7 mV at 25 C). The linear-region devices sit at 50 mV by definition.

The same checks run on a die whose every transistor is three sigmas fast in PHIG (die-to-die and within-die together), the worst copy that the planted population is expected to hold.

| Flavour | Die | Checks | Failed | Least margin | Where |
|---|---|---|---|---|---|
| R | nominal | 46 | 0 | 77.7% | R pfet cascode.sub N1 Vds |
| R | PHIG 64 mV fast | 46 | 0 | 17.9% | R pfet cascode.sub N1 Vds |
| L | nominal | 46 | 0 | 62.8% | L pfet cascode.sub N1 Vds |
| L | PHIG 64 mV fast | 46 | 0 | 3.1% | L pfet cascode.sub N1 Vds |
| SL | nominal | 46 | 0 | 21.7% | SL nfet hysteresis N3 at the downward trip Vds |
| SL | PHIG 64 mV fast | 46 | 10 | -29.6% | SL nfet hysteresis N3 at the downward trip Vds |

In R, diode and cascode devices of the simulated copies below 4 kT/q: 1 in the population, 0 in the population without within-die deltas.
In L, diode and cascode devices of the simulated copies below 4 kT/q: 5 in the population, 0 in the population without within-die deltas.
In SL, diode and cascode devices of the simulated copies below 4 kT/q: 21 in the population, 0 in the population without within-die deltas.

## Sensitivities

Each transistor's parameter is moved both ways by a quarter of its planted within-die sigma (EOT by 0.5%), and the bias of that central difference is estimated from a run at half the step, together with the rounding of the printed results (1 uV on a diode's Vgs). The hand check is the reference device's Vgs at Iin, which in subthreshold moves about one for one with PHIG.

| Flavour | dVgs/dPHIG, nfet L = 20 nm | Largest bias and rounding, share of the observable's largest entry |
|---|---|---|
| R | 0.978 | 7.2% |
| L | 0.976 | 22.8% |
| SL | 0.973 | 5.3% |

## Copies per die

K is the smallest count at which three times every predicted spread of a recovered sigma, die-to-die legs included, stays below 20% of its planted value, and EOT's within-die sigma (planted at zero) stays below 10% of its smaller die-to-die leg at three predicted sigma. The prediction uses the Fisher information of the within-die and die-to-die likelihoods. The die legs are whitened, so their predicted spread is the part that the solve noise leaves.

| Flavour | K needed | K used | Worst item | Three sd against its bound |
|---|---|---|---|---|
| R | 6 | 6 | nfet EOT within | 0.00988 against 0.01 |
| L | 6 | 6 | pfet XL slow leg | 0.194 against 0.2 |
| SL | 4 | 6 | nfet XL slow leg | 0.145 against 0.2 |

Predicted spreads for R at K = 6:

| Item | Planted | Predicted sd | Figure | Bound |
|---|---|---|---|---|
| nfet PHIG within | 0.015 | 0.00013 | 0.026 | 0.2 |
| nfet U0 within | 0.03 | 0.000764 | 0.0764 | 0.2 |
| nfet XL within | 5e-10 | 1.16e-11 | 0.0695 | 0.2 |
| nfet EOT within | 0 | 3.25e-05 | 0.00988 | 0.01 |
| pfet PHIG within | 0.015 | 0.000141 | 0.0282 | 0.2 |
| pfet U0 within | 0.03 | 0.000562 | 0.0562 | 0.2 |
| pfet XL within | 5e-10 | 1.2e-11 | 0.072 | 0.2 |
| pfet EOT within | 0 | 2.98e-06 | 0.00299 | 0.01 |
| nfet PHIG fast leg | 0.015 | 0.000371 | 0.0743 | 0.2 |
| nfet PHIG slow leg | 0.015 | 0.000371 | 0.0743 | 0.2 |
| nfet U0 fast leg | 0.03 | 0.00146 | 0.146 | 0.2 |
| nfet U0 slow leg | 0.03 | 0.00146 | 0.146 | 0.2 |
| nfet XL fast leg | 1e-09 | 1.39e-11 | 0.0417 | 0.2 |
| nfet XL slow leg | 5e-10 | 1.61e-11 | 0.0967 | 0.2 |
| nfet EOT fast leg | 0.1 | 0.00122 | 0.0366 | 0.2 |
| nfet EOT slow leg | 0.1 | 0.00122 | 0.0366 | 0.2 |
| pfet PHIG fast leg | 0.015 | 0.000368 | 0.0737 | 0.2 |
| pfet PHIG slow leg | 0.015 | 0.000368 | 0.0737 | 0.2 |
| pfet U0 fast leg | 0.03 | 0.00151 | 0.151 | 0.2 |
| pfet U0 slow leg | 0.03 | 0.00151 | 0.151 | 0.2 |
| pfet XL fast leg | 1e-09 | 2.66e-11 | 0.0798 | 0.2 |
| pfet XL slow leg | 5e-10 | 3.03e-11 | 0.182 | 0.2 |
| pfet EOT fast leg | 0.1 | 0.000532 | 0.016 | 0.2 |
| pfet EOT slow leg | 0.1 | 0.000532 | 0.016 | 0.2 |

## Separation

Both populations of each flavour are separated by `imsep separation`, which reads only the observables. Within-die variances come from the Wishart fit of the pooled covariances with the second-order terms of each structure's Hessian, die deltas from a weighted Gauss-Newton solve on a quadratic response surface of the die averages simulated over the range of the die deltas, and the legs from the split normal convolved with the solve noise.

| Flavour | Command | Commit | Date | d2d_recovery | wid_recovery | zero_wid |
|---|---|---|---|---|---|---|
| R | `imsep separation --flavour R --flavour L --flavour SL --write` | e050046 | 2026-12-21 | 11.21% (population: pfet XL slow leg) | 7.01% (pfet XL within) | 6.42% (population: nfet EOT within) |
| L | `imsep separation --flavour R --flavour L --flavour SL --write` | e050046 | 2026-12-21 | 10.90% (population: pfet XL slow leg) | 8.83% (nfet XL within) | 3.98% (population: nfet EOT within) |

SL misses a bound, so its sigmas are left out of models/sigmas.toml and of this report, and it stands in signoff/pending with its figures.

The bounds are 20%, 20% and 10%. zero_wid is the within-die sigma where none was planted (every parameter of the population without within-die deltas, and EOT in the population) over the smaller planted die-to-die leg.

R, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.63 mV | 0.00 mV | 15.00 mV | 14.78 mV | 15.00 mV | 15.21 mV | 3.02 mV |
| nfet U0 | 3.00% | 2.95% | 0.00% | 3.00% | 2.85% | 3.00% | 3.15% | 1.40% |
| nfet XL | 0.500 nm | 0.503 nm | 0.000 nm | 1.000 nm | 0.971 nm | 0.500 nm | 0.447 nm | 0.140 nm |
| nfet EOT | 0.00% | 0.64% | 0.00% | 10.00% | 10.23% | 10.00% | 9.80% | 1.23% |
| pfet PHIG | 15.00 mV | 14.79 mV | 0.00 mV | 15.00 mV | 14.98 mV | 15.00 mV | 15.28 mV | 3.01 mV |
| pfet U0 | 3.00% | 3.02% | 0.00% | 3.00% | 3.23% | 3.00% | 2.89% | 1.34% |
| pfet XL | 0.500 nm | 0.465 nm | 0.000 nm | 1.000 nm | 1.001 nm | 0.500 nm | 0.556 nm | 0.248 nm |
| pfet EOT | 0.00% | 0.00% | 0.00% | 10.00% | 9.85% | 10.00% | 10.00% | 0.55% |

L, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.71 mV | 0.00 mV | 15.00 mV | 14.91 mV | 15.00 mV | 15.39 mV | 3.03 mV |
| nfet U0 | 3.00% | 2.99% | 0.00% | 3.00% | 3.00% | 3.00% | 2.95% | 0.81% |
| nfet XL | 0.500 nm | 0.544 nm | 0.000 nm | 1.000 nm | 0.972 nm | 0.500 nm | 0.478 nm | 0.176 nm |
| nfet EOT | 0.00% | 0.40% | 0.00% | 10.00% | 10.24% | 10.00% | 10.09% | 0.77% |
| pfet PHIG | 15.00 mV | 14.91 mV | 0.00 mV | 15.00 mV | 15.14 mV | 15.00 mV | 14.53 mV | 3.03 mV |
| pfet U0 | 3.00% | 2.95% | 0.00% | 3.00% | 2.71% | 3.00% | 2.76% | 1.31% |
| pfet XL | 0.500 nm | 0.505 nm | 0.000 nm | 1.000 nm | 0.956 nm | 0.500 nm | 0.446 nm | 0.274 nm |
| pfet EOT | 0.00% | 0.00% | 0.00% | 10.00% | 9.92% | 10.00% | 9.92% | 0.42% |
