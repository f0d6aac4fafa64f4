# Stage 2: matching circuits and the virtual population

Every figure below comes from `imsep population` runs on this machine's ngspice, one a flavour, at TT and 25 C, from the fixed base seed 20240607:

| Flavour | Command | Commit | Date | ngspice seconds: sensitivities, Hessians, die response, populations |
|---|---|---|---|---|
| R | `imsep population --flavour R` | 2c3117d | 2026-12-21 | 15, 106, 43, 466 |
| L | `imsep population --flavour L` | 2c3117d | 2026-12-21 | 17, 106, 45, 472 |
| SL | `imsep population --flavour SL` | 2c3117d | 2026-12-21 | 17, 111, 41, 466 |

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
| R | nominal | 46 | 0 | 77.7% | R pfet cascode.sub N3 Vds |
| R | PHIG 64 mV fast | 46 | 0 | 17.9% | R pfet cascode.sub N3 Vds |
| L | nominal | 46 | 0 | 62.8% | L pfet cascode.sub N3 Vds |
| L | PHIG 64 mV fast | 46 | 0 | 3.1% | L pfet cascode.sub N3 Vds |
| SL | nominal | 46 | 0 | 21.7% | SL nfet hysteresis N4 at the upward trip Vds |
| SL | PHIG 64 mV fast | 46 | 10 | -29.6% | SL nfet hysteresis N4 at the upward trip Vds |

In R, diode and cascode devices of the simulated copies below 4 kT/q: 1 in the population, 0 in the population without within-die deltas.
In L, diode and cascode devices of the simulated copies below 4 kT/q: 5 in the population, 0 in the population without within-die deltas.
In SL, diode and cascode devices of the simulated copies below 4 kT/q: 21 in the population, 0 in the population without within-die deltas.

A die deck that fails its operating point is run again with each copy's structures of one type in decks of their own, and the die is kept.

| Flavour | Population | Dies rerun | Decks rerun |
|---|---|---|---|
| R | the population | none | 0 |
| R | the population without within-die deltas | none | 0 |
| L | the population | none | 0 |
| L | the population without within-die deltas | none | 0 |
| SL | the population | none | 0 |
| SL | the population without within-die deltas | none | 0 |

## Sensitivities

Each transistor's parameter is moved both ways by a quarter of its planted within-die sigma (EOT by 0.5%), and the bias of that central difference is estimated from a run at half the step. Results are printed to twelve digits. The hand check is the reference device's Vgs at Iin, which in subthreshold moves about one for one with PHIG.

| Flavour | dVgs/dPHIG, nfet L = 20 nm | Largest bias, share of the observable's largest entry |
|---|---|---|
| R | 0.978 | 6.3% |
| L | 0.976 | 0.5% |
| SL | 0.973 | 0.2% |

## Deck noise

Results are printed to twelve digits. A copy's own convergence error is measured by solving every copy of the first twenty dies that solved whole once more, in a die of its own: the noise is the rms of the difference over the square root of 2. Copies that are alike in one deck share their Newton path, so the spread of the population without within-die deltas can not show it. The floor of each cascode and hysteresis observable in the within-die fit (`matching.RESOLUTION`) is 1.5 times the largest noise of R, L and SL. The reference devices and the linear pair have every node held by a source. Their floors keep the values that six printed digits gave, because the die solves of R stop on their step count with lower ones. The noise against the floor, the larger of the two types:

| Structure | Observable | Floor | R | L | SL |
|---|---|---|---|---|---|
| reference | short.vgs | 3e-07 | 0 | 7.8e-10 | 1.1e-09 |
| reference | short.swing | 4e-07 | 1.1e-09 | 1.2e-09 | 1.1e-09 |
| reference | short.lnidlin | 3e-05 | 1.5e-10 | 0 | 4.5e-11 |
| reference | long.vgs | 3e-07 | 0 | 7.3e-10 | 9.7e-10 |
| reference | long.swing | 4e-07 | 1.5e-09 | 1.3e-09 | 1.2e-09 |
| reference | long.lnidlin | 3e-05 | 2.1e-10 | 9.7e-11 | 5.8e-11 |
| cascode | vin_half.sub | 3e-07 | 1.5e-07 | 1.1e-07 | 3.1e-09 |
| cascode | lnratio.sub | 3e-05 | 1.7e-05 | 3e-06 | 3.6e-07 |
| cascode | vin_half.1u | 2e-07 | 3.4e-08 | 6.8e-08 | 1.3e-07 |
| cascode | lnratio.1u | 2e-06 | 1.9e-07 | 3.2e-07 | 7.8e-07 |
| cascode | vin_half.10u | 2e-09 | 1.1e-09 | 8.8e-10 | 7.8e-10 |
| cascode | lnratio.10u | 3e-08 | 1.7e-08 | 1.5e-08 | 1.1e-08 |
| hysteresis | width | 1e-08 | 6.5e-09 | 5.5e-09 | 4.2e-09 |
| hysteresis | shift | 6e-09 | 3.6e-09 | 2.9e-09 | 2.1e-09 |
| linear | lnpair | 1e-05 | 7.9e-11 | 8.7e-11 | 5.9e-11 |

## Copies per die

K is the smallest count at which three times every predicted spread of a recovered sigma, die-to-die legs included, stays below 20% of its planted value, and EOT's within-die sigma (planted at zero) stays below 10% of its smaller die-to-die leg at three predicted sigma. The prediction uses the Fisher information of the within-die and die-to-die likelihoods. The die legs are whitened, so their predicted spread is the part that the solve noise leaves.

| Flavour | K needed | K used | Worst item | Three sd against its bound |
|---|---|---|---|---|
| R | 6 | 6 | nfet EOT within | 0.00981 against 0.01 |
| L | 5 | 6 | pfet XL slow leg | 0.168 against 0.2 |
| SL | 3 | 6 | nfet XL slow leg | 0.122 against 0.2 |

Predicted spreads for R at K = 6:

| Item | Planted | Predicted sd | Figure | Bound |
|---|---|---|---|---|
| nfet PHIG within | 0.015 | 0.00013 | 0.0261 | 0.2 |
| nfet U0 within | 0.03 | 0.000756 | 0.0756 | 0.2 |
| nfet XL within | 5e-10 | 1.16e-11 | 0.0694 | 0.2 |
| nfet EOT within | 0 | 3.21e-05 | 0.00981 | 0.01 |
| pfet PHIG within | 0.015 | 0.00014 | 0.0281 | 0.2 |
| pfet U0 within | 0.03 | 0.000555 | 0.0555 | 0.2 |
| pfet XL within | 5e-10 | 1.18e-11 | 0.071 | 0.2 |
| pfet EOT within | 0 | 2.98e-06 | 0.00299 | 0.01 |
| nfet PHIG fast leg | 0.015 | 0.000371 | 0.0743 | 0.2 |
| nfet PHIG slow leg | 0.015 | 0.000371 | 0.0743 | 0.2 |
| nfet U0 fast leg | 0.03 | 0.00145 | 0.145 | 0.2 |
| nfet U0 slow leg | 0.03 | 0.00145 | 0.145 | 0.2 |
| nfet XL fast leg | 1e-09 | 1.35e-11 | 0.0405 | 0.2 |
| nfet XL slow leg | 5e-10 | 1.57e-11 | 0.094 | 0.2 |
| nfet EOT fast leg | 0.1 | 0.00121 | 0.0364 | 0.2 |
| nfet EOT slow leg | 0.1 | 0.00121 | 0.0364 | 0.2 |
| pfet PHIG fast leg | 0.015 | 0.000368 | 0.0737 | 0.2 |
| pfet PHIG slow leg | 0.015 | 0.000368 | 0.0737 | 0.2 |
| pfet U0 fast leg | 0.03 | 0.00149 | 0.149 | 0.2 |
| pfet U0 slow leg | 0.03 | 0.00149 | 0.149 | 0.2 |
| pfet XL fast leg | 1e-09 | 2.67e-11 | 0.08 | 0.2 |
| pfet XL slow leg | 5e-10 | 3.03e-11 | 0.182 | 0.2 |
| pfet EOT fast leg | 0.1 | 0.000532 | 0.016 | 0.2 |
| pfet EOT slow leg | 0.1 | 0.000532 | 0.016 | 0.2 |

## Separation

Both populations of each flavour are separated by `imsep separation`, which reads only the observables. Within-die variances come from the Wishart fit of the pooled covariances with the second-order terms of each structure's Hessian, die deltas from a weighted Gauss-Newton solve on a quadratic response surface of the die averages simulated over the range of the die deltas, and the legs from the split normal convolved with the solve noise.

| Flavour | Command | Commit | Date | d2d_recovery | wid_recovery | zero_wid |
|---|---|---|---|---|---|---|
| R | `imsep separation --flavour R --flavour L --flavour SL --write` | 6c31d43 | 2026-12-21 | 7.82% (population: nfet XL slow leg) | 5.38% (nfet XL within) | 4.49% (population: nfet EOT within) |
| L | `imsep separation --flavour R --flavour L --flavour SL --write` | 6c31d43 | 2026-12-21 | 7.71% (population: nfet XL slow leg) | 5.59% (nfet XL within) | 5.30% (population: nfet EOT within) |

SL misses a bound, so its sigmas are left out of models/sigmas.toml and of this report, and it stands in signoff/pending with its figures.

The bounds are 20%, 20% and 10%. zero_wid is the within-die sigma where none was planted (every parameter of the population without within-die deltas, and EOT in the population) over the smaller planted die-to-die leg.

R, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.79 mV | 0.00 mV | 15.00 mV | 14.86 mV | 15.00 mV | 15.36 mV | 3.05 mV |
| nfet U0 | 3.00% | 3.01% | 0.00% | 3.00% | 3.02% | 3.00% | 3.04% | 1.38% |
| nfet XL | 0.500 nm | 0.527 nm | 0.000 nm | 1.000 nm | 0.959 nm | 0.500 nm | 0.461 nm | 0.134 nm |
| nfet EOT | 0.00% | 0.45% | 0.00% | 10.00% | 10.14% | 10.00% | 9.90% | 1.24% |
| pfet PHIG | 15.00 mV | 14.80 mV | 0.00 mV | 15.00 mV | 15.06 mV | 15.00 mV | 15.36 mV | 3.01 mV |
| pfet U0 | 3.00% | 2.98% | 0.00% | 3.00% | 3.15% | 3.00% | 2.96% | 1.35% |
| pfet XL | 0.500 nm | 0.510 nm | 0.000 nm | 1.000 nm | 1.008 nm | 0.500 nm | 0.538 nm | 0.255 nm |
| pfet EOT | 0.00% | 0.00% | 0.00% | 10.00% | 9.90% | 10.00% | 9.94% | 0.52% |

L, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.65 mV | 0.00 mV | 15.00 mV | 14.99 mV | 15.00 mV | 15.51 mV | 3.01 mV |
| nfet U0 | 3.00% | 3.02% | 0.00% | 3.00% | 3.00% | 3.00% | 2.93% | 0.83% |
| nfet XL | 0.500 nm | 0.528 nm | 0.000 nm | 1.000 nm | 0.987 nm | 0.500 nm | 0.461 nm | 0.157 nm |
| nfet EOT | 0.00% | 0.53% | 0.00% | 10.00% | 10.18% | 10.00% | 10.16% | 0.75% |
| pfet PHIG | 15.00 mV | 15.09 mV | 0.00 mV | 15.00 mV | 15.23 mV | 15.00 mV | 14.74 mV | 3.07 mV |
| pfet U0 | 3.00% | 3.03% | 0.00% | 3.00% | 2.79% | 3.00% | 2.81% | 1.13% |
| pfet XL | 0.500 nm | 0.506 nm | 0.000 nm | 1.000 nm | 0.954 nm | 0.500 nm | 0.472 nm | 0.248 nm |
| pfet EOT | 0.00% | 0.31% | 0.00% | 10.00% | 9.95% | 10.00% | 9.90% | 0.26% |
