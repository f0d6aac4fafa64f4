# Stage 2: matching circuits and the virtual population

Every figure below comes from `imsep population` runs on this machine's ngspice, one a flavour, at TT and 25 C, from the fixed base seed 20240607:

| Flavour | Command | Commit | Date | ngspice seconds: sensitivities, Hessians, die response, populations |
|---|---|---|---|---|
| R | `imsep population --flavour R` | 1074075 | 2026-12-21 | 13, 78, 51, 326 |
| L | `imsep population --flavour L` | 1074075 | 2026-12-21 | 12, 106, 38, 472 |
| SL | `imsep population --flavour SL` | e20a565 | 2026-12-21 | 8, 61, 49, 256 |

The ngspice seconds are those of each deck's own run, also where a rerun found it in the cache.

## Structures

Every device has one fin. Each structure is built in an nfet and a pfet version, the pfet one mirrored below ground, and every transistor of a copy has a model card of its own.

| Structure | Devices and bias | Observables |
|---|---|---|
| Reference device | one device at L = 20 nm and one at 40 nm, each diode-connected at Iin and 10 Iin, and at the linear bias | Vgs at Iin, swing (Vgs at 10 Iin less Vgs at Iin), ln Idlin |
| Cascode current source | N1 over N3 diode-connected at Iin, 1 uA and 10 uA, N2 over N4 with the output at the supply | Vin/2, ln(Iout/Iin) at each current |
| Differential stage with hysteresis | input pair N1 N2 on a 150 kOhm tail, cross-coupled N3 N4 on 600 kOhm, 200 kOhm loads (SL: load 45 kOhm, latch 70 kOhm, tail 75 kOhm), inputs about 0.45 V | trip points of the DC transfer, W = up - down, S = (up + down)/2 |
| Linear-region pair | two devices at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V | ln(I1/I2) |

Iin is R 10 nA, L 50 nA, SL 700 nA. The die-level observables are the reference device's six figures, Vin/2 at each current and W.

## Operating points

Leakage at Vgs = 0 must be at most Iin/10 and every saturated device's abs(Vds) at least 4 kT/q (102.8 mV at 25 C). The linear-region devices sit at 50 mV by definition.

The same checks run on a die whose every transistor is three sigmas fast in PHIG (die-to-die and within-die together). A die moves every transistor alike, so it never applies the mismatch that sets a cascode's lower device, and each saturated device is also judged at its nominal abs(Vds) less three sds of its own Vds. That sd comes from the device's Vds sensitivities to every transistor of its copy, each with the planted within-die sigmas, and to the die delta, which moves them all alike, with the die-to-die leg on the side that lowers abs(Vds). A miss of that row does not stop the population, because the recovery rows decide whether a flavour's sigmas are written.

| Flavour | Die | Checks | Failed | Least margin | Where |
|---|---|---|---|---|---|
| R | nominal | 46 | 0 | 77.7% | R pfet cascode.sub N3 Vds |
| R | PHIG 64 mV fast | 46 | 0 | 17.9% | R pfet cascode.sub N3 Vds |
| R | three sds of its own Vds | 44 | 0 | 6.2% | R pfet cascode.sub N4 Vds |
| L | nominal | 46 | 0 | 62.8% | L pfet cascode.sub N3 Vds |
| L | PHIG 64 mV fast | 46 | 0 | 3.1% | L pfet cascode.sub N3 Vds |
| L | three sds of its own Vds | 44 | 2 | -12.6% | L nfet cascode.sub N4 Vds |
| SL | nominal | 46 | 0 | 62.4% | SL nfet hysteresis N4 at the upward trip Vds |
| SL | PHIG 64 mV fast | 46 | 0 | 9.9% | SL nfet hysteresis N3 at the downward trip Vds |
| SL | three sds of its own Vds | 44 | 0 | 2.3% | SL nfet cascode.sub N4 Vds |

In R, the largest three-sd drop is 86.4 mV (R nfet cascode.1u N4 Vds).
In L, the largest three-sd drop is 85.9 mV (L nfet cascode.1u N4 Vds).
In SL, the largest three-sd drop is 85.3 mV (SL nfet cascode.sub N4 Vds).

In R, diode and cascode devices of the simulated copies below 4 kT/q: 1 in the population, 0 in the population without within-die deltas.
In L, diode and cascode devices of the simulated copies below 4 kT/q: 5 in the population, 0 in the population without within-die deltas.
In SL, diode and cascode devices of the simulated copies below 4 kT/q: 0 in the population, 0 in the population without within-die deltas.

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
| SL | 0.974 | 0.0% |

## Deck noise

Results are printed to twelve digits. A copy's own convergence error is measured by solving every copy of the first twenty dies that solved whole once more, in a die of its own: the noise is the rms of the difference over the square root of 2. Copies that are alike in one deck share their Newton path, so the spread of the population without within-die deltas can not show it. The floor of each observable in the within-die fit (`matching.RESOLUTION`) is 1.5 times the largest noise of R, L and SL at the fixed seed and of R and L at four other seeds. The noise against the floor, the larger of the two types:

| Structure | Observable | Floor | R | L | SL |
|---|---|---|---|---|---|
| reference | short.vgs | 4e-09 | 0 | 7.8e-10 | 5.7e-10 |
| reference | short.swing | 4e-09 | 1.1e-09 | 1.2e-09 | 6.8e-10 |
| reference | short.lnidlin | 3e-10 | 1.5e-10 | 0 | 8.2e-11 |
| reference | long.vgs | 5e-09 | 0 | 7.3e-10 | 5.2e-10 |
| reference | long.swing | 5e-09 | 1.5e-09 | 1.3e-09 | 6.2e-10 |
| reference | long.lnidlin | 4e-10 | 2.1e-10 | 9.7e-11 | 8.4e-11 |
| cascode | vin_half.sub | 3e-07 | 1.5e-07 | 1.1e-07 | 7.4e-08 |
| cascode | lnratio.sub | 3e-05 | 1.7e-05 | 3e-06 | 2.2e-07 |
| cascode | vin_half.1u | 2e-07 | 3.4e-08 | 6.8e-08 | 1.6e-09 |
| cascode | lnratio.1u | 2e-06 | 1.9e-07 | 3.2e-07 | 1.1e-07 |
| cascode | vin_half.10u | 2e-09 | 1.1e-09 | 8.8e-10 | 7.5e-10 |
| cascode | lnratio.10u | 3e-08 | 1.7e-08 | 1.5e-08 | 1.2e-08 |
| hysteresis | width | 2e-08 | 6.5e-09 | 5.5e-09 | 3.9e-09 |
| hysteresis | shift | 7e-09 | 3.6e-09 | 2.9e-09 | 1.9e-09 |
| linear | lnpair | 3e-10 | 7.9e-11 | 8.7e-11 | 8.7e-11 |

## Copies per die

K is the smallest count at which three times every predicted spread of a recovered sigma, die-to-die legs included, stays below 20% of its planted value, and EOT's within-die sigma (planted at zero) stays below 10% of its smaller die-to-die leg at three predicted sigma. The prediction uses the Fisher information of the within-die and die-to-die likelihoods. The die legs are whitened, so their predicted spread is the part that the solve noise leaves.

| Flavour | K needed | K used | Worst item | Three sd against its bound |
|---|---|---|---|---|
| R | 6 | 6 | nfet EOT within | 0.00981 against 0.01 |
| L | 5 | 6 | pfet XL slow leg | 0.168 against 0.2 |
| SL | 4 | 6 | nfet XL slow leg | 0.167 against 0.2 |

Predicted spreads for R at K = 6:

| Item | Planted | Predicted sd | Figure | Bound |
|---|---|---|---|---|
| nfet PHIG within | 0.015 | 0.00013 | 0.0261 | 0.2 |
| nfet U0 within | 0.03 | 0.000756 | 0.0756 | 0.2 |
| nfet XL within | 5e-10 | 1.16e-11 | 0.0694 | 0.2 |
| nfet EOT within | 0 | 3.21e-05 | 0.00981 | 0.01 |
| pfet PHIG within | 0.015 | 0.00014 | 0.0281 | 0.2 |
| pfet U0 within | 0.03 | 0.000555 | 0.0555 | 0.2 |
| pfet XL within | 5e-10 | 1.18e-11 | 0.0709 | 0.2 |
| pfet EOT within | 0 | 2.97e-06 | 0.00299 | 0.01 |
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
| pfet U0 fast leg | 0.03 | 0.0015 | 0.15 | 0.2 |
| pfet U0 slow leg | 0.03 | 0.0015 | 0.15 | 0.2 |
| pfet XL fast leg | 1e-09 | 2.67e-11 | 0.08 | 0.2 |
| pfet XL slow leg | 5e-10 | 3.03e-11 | 0.182 | 0.2 |
| pfet EOT fast leg | 0.1 | 0.000533 | 0.016 | 0.2 |
| pfet EOT slow leg | 0.1 | 0.000533 | 0.016 | 0.2 |

## Separation

Both populations of each flavour are separated by `imsep separation`, which reads only the observables. Within-die variances come from the Wishart fit of the pooled covariances with the second-order terms of each structure's Hessian. Each die's deltas are solved by least squares on a quartic response surface of the die averages, simulated over the range of the die deltas, weighted by that die's own covariance of its averages with the surface's misfit added. The legs come from the split normal convolved with each die's own solve noise, and the solve noise below is the rms over the dies.

| Flavour | Command | Commit | Date | d2d_recovery | wid_recovery | zero_wid |
|---|---|---|---|---|---|---|
| R | `imsep separation --flavour R --flavour L --flavour SL --write` | 926987b | 2026-12-21 | 6.88% (population: pfet XL slow leg) | 5.19% (nfet XL within) | 4.27% (population: nfet EOT within) |
| L | `imsep separation --flavour R --flavour L --flavour SL --write` | 926987b | 2026-12-21 | 6.54% (population: pfet U0 fast leg) | 5.85% (nfet XL within) | 5.41% (population: nfet EOT within) |
| SL | `imsep separation --flavour R --flavour L --flavour SL --write` | 926987b | 2026-12-21 | 3.73% (population: nfet XL slow leg) | 6.08% (pfet PHIG within) | 2.33% (population: pfet EOT within) |

A recovered item more than four of its predicted sds from the planted value shows a model that does not hold for that flavour's benches, even where the item is within its bound, and a solved die delta past the die response's range is extrapolated by the surface:

- R: past four sds, none. Past the range, population: die 0 pfet EOT at 1.009 of the range; population: die 97 pfet PHIG at 1.073 of the range; zero_within: die 0 pfet EOT at 1.015 of the range; zero_within: die 97 pfet PHIG at 1.087 of the range.
- L: past four sds, none. Past the range, none.
- SL: past four sds, pfet PHIG within (+6.1 sd). Past the range, none.

The bounds are 20%, 20% and 10%. zero_wid is the within-die sigma where none was planted (every parameter of the population without within-die deltas, and EOT in the population) over the smaller planted die-to-die leg.

R, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.78 mV | 0.00 mV | 15.00 mV | 15.19 mV | 15.00 mV | 15.35 mV | 3.02 mV |
| nfet U0 | 3.00% | 3.02% | 0.00% | 3.00% | 2.90% | 3.00% | 3.00% | 1.27% |
| nfet XL | 0.500 nm | 0.526 nm | 0.000 nm | 1.000 nm | 1.006 nm | 0.500 nm | 0.496 nm | 0.125 nm |
| nfet EOT | 0.00% | 0.43% | 0.00% | 10.00% | 10.22% | 10.00% | 9.95% | 1.06% |
| pfet PHIG | 15.00 mV | 14.80 mV | 0.00 mV | 15.00 mV | 15.11 mV | 15.00 mV | 15.22 mV | 3.02 mV |
| pfet U0 | 3.00% | 2.98% | 0.00% | 3.00% | 3.11% | 3.00% | 3.09% | 1.20% |
| pfet XL | 0.500 nm | 0.509 nm | 0.000 nm | 1.000 nm | 1.030 nm | 0.500 nm | 0.534 nm | 0.222 nm |
| pfet EOT | 0.00% | 0.00% | 0.00% | 10.00% | 10.00% | 10.00% | 10.01% | 0.44% |

L, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.66 mV | 0.00 mV | 15.00 mV | 14.91 mV | 15.00 mV | 15.17 mV | 2.99 mV |
| nfet U0 | 3.00% | 3.02% | 0.00% | 3.00% | 3.05% | 3.00% | 3.02% | 0.79% |
| nfet XL | 0.500 nm | 0.529 nm | 0.000 nm | 1.000 nm | 1.003 nm | 0.500 nm | 0.520 nm | 0.136 nm |
| nfet EOT | 0.00% | 0.54% | 0.00% | 10.00% | 10.06% | 10.00% | 10.03% | 0.62% |
| pfet PHIG | 15.00 mV | 15.08 mV | 0.00 mV | 15.00 mV | 15.22 mV | 15.00 mV | 14.85 mV | 3.07 mV |
| pfet U0 | 3.00% | 3.03% | 0.00% | 3.00% | 2.80% | 3.00% | 2.80% | 1.02% |
| pfet XL | 0.500 nm | 0.506 nm | 0.000 nm | 1.000 nm | 1.002 nm | 0.500 nm | 0.489 nm | 0.214 nm |
| pfet EOT | 0.00% | 0.31% | 0.00% | 10.00% | 9.98% | 10.00% | 10.00% | 0.21% |

SL, planted and recovered:

| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | Fast leg | Slow leg, planted | Slow leg | Solve noise |
|---|---|---|---|---|---|---|---|---|
| nfet PHIG | 15.00 mV | 14.83 mV | 0.00 mV | 15.00 mV | 15.30 mV | 15.00 mV | 15.16 mV | 3.02 mV |
| nfet U0 | 3.00% | 3.06% | 0.00% | 3.00% | 3.05% | 3.00% | 2.90% | 0.84% |
| nfet XL | 0.500 nm | 0.529 nm | 0.000 nm | 1.000 nm | 0.983 nm | 0.500 nm | 0.481 nm | 0.226 nm |
| nfet EOT | 0.00% | 0.15% | 0.00% | 10.00% | 10.00% | 10.00% | 9.99% | 0.08% |
| pfet PHIG | 15.00 mV | 15.91 mV | 0.00 mV | 15.00 mV | 14.74 mV | 15.00 mV | 14.77 mV | 3.23 mV |
| pfet U0 | 3.00% | 2.95% | 0.00% | 3.00% | 3.11% | 3.00% | 2.97% | 0.75% |
| pfet XL | 0.500 nm | 0.494 nm | 0.000 nm | 1.000 nm | 0.990 nm | 0.500 nm | 0.492 nm | 0.151 nm |
| pfet EOT | 0.00% | 0.23% | 0.00% | 10.00% | 10.01% | 10.00% | 10.03% | 0.15% |

## Seed study

The method is also scored on populations drawn from other base seeds (`imsep population --seed N`, then `imsep separation --seed N`). This is a score read at each review. CI runs the fixed seed 20240607 alone, and no other seed reaches models/sigmas.toml.

| Flavour | Base seed | Separation run | d2d_recovery | wid_recovery | zero_wid | Worst against its bound |
|---|---|---|---|---|---|---|
| R | 20240607 | 926987b, 2026-12-21 | 6.88% | 5.19% | 4.27% | zero_wid, population: nfet EOT within |
| R | 101 | 1074075, 2026-12-21 | 10.97% | 1.26% | 5.26% | d2d_recovery, population: nfet U0 fast leg |
| R | 777 | 1074075, 2026-12-21 | 6.42% | 2.95% | 2.00% | d2d_recovery, population: nfet U0 fast leg |
| R | 65537 | 1074075, 2026-12-21 | 9.75% | 4.67% | 8.20% | zero_wid, population: nfet EOT within |
| R | 20261221 | 1074075, 2026-12-21 | 6.79% | 2.38% | 1.33% | d2d_recovery, population: pfet XL slow leg |
| L | 20240607 | 926987b, 2026-12-21 | 6.54% | 5.85% | 5.41% | zero_wid, population: nfet EOT within |
| L | 101 | 1074075, 2026-12-21 | 3.52% | 10.75% | 4.83% | wid_recovery, pfet XL within |
| L | 777 | 1074075, 2026-12-21 | 8.04% | 7.00% | 3.62% | d2d_recovery, population: pfet U0 slow leg |
| L | 65537 | 1074075, 2026-12-21 | 7.06% | 3.68% | 9.16% | zero_wid, population: nfet EOT within |
| L | 20261221 | 1074075, 2026-12-21 | 6.80% | 4.56% | 5.90% | zero_wid, population: nfet EOT within |

Each leg of the population over those seeds, as a relative error, beside the spread that the fixed seed's prediction gives one seed. A leg whose mean error lies beyond its predicted sd over the square root of the seed count shows a bias of the method rather than of a draw.

R, 5 seeds:

| Leg | Mean error | RMS error | Largest error | Predicted sd |
|---|---|---|---|---|
| nfet PHIG fast leg | -0.77% | 2.04% | -2.96% | 2.48% |
| nfet PHIG slow leg | -0.68% | 2.33% | -4.27% | 2.48% |
| nfet U0 fast leg | -6.35% | 7.34% | -10.97% | 4.83% |
| nfet U0 slow leg | -3.66% | 5.34% | -9.10% | 4.83% |
| nfet XL fast leg | +0.43% | 0.96% | +1.28% | 1.35% |
| nfet XL slow leg | -0.47% | 2.58% | -4.40% | 3.13% |
| nfet EOT fast leg | +0.97% | 1.44% | +2.17% | 1.21% |
| nfet EOT slow leg | +0.19% | 1.00% | +1.33% | 1.21% |
| pfet PHIG fast leg | +0.75% | 2.11% | +3.42% | 2.46% |
| pfet PHIG slow leg | +1.23% | 2.19% | +3.78% | 2.46% |
| pfet U0 fast leg | +2.70% | 3.56% | +4.96% | 4.98% |
| pfet U0 slow leg | +2.13% | 2.56% | +4.48% | 4.98% |
| pfet XL fast leg | +3.17% | 3.80% | +6.49% | 2.67% |
| pfet XL slow leg | +5.20% | 6.89% | +9.56% | 6.07% |
| pfet EOT fast leg | +0.14% | 0.17% | +0.24% | 0.53% |
| pfet EOT slow leg | +0.64% | 0.74% | +1.10% | 0.53% |

L, 5 seeds:

| Leg | Mean error | RMS error | Largest error | Predicted sd |
|---|---|---|---|---|
| nfet PHIG fast leg | -0.16% | 2.23% | -3.52% | 2.47% |
| nfet PHIG slow leg | +0.58% | 1.72% | +2.36% | 2.47% |
| nfet U0 fast leg | -0.55% | 1.71% | -2.32% | 3.04% |
| nfet U0 slow leg | -2.96% | 3.82% | -6.80% | 3.04% |
| nfet XL fast leg | -0.26% | 0.43% | -0.69% | 1.49% |
| nfet XL slow leg | +0.86% | 2.28% | +3.99% | 3.45% |
| nfet EOT fast leg | +0.24% | 0.37% | +0.60% | 0.69% |
| nfet EOT slow leg | +0.22% | 0.40% | +0.68% | 0.69% |
| pfet PHIG fast leg | -0.46% | 1.92% | -2.63% | 2.46% |
| pfet PHIG slow leg | -0.42% | 1.26% | -2.15% | 2.46% |
| pfet U0 fast leg | -2.05% | 4.54% | -7.41% | 3.99% |
| pfet U0 slow leg | -1.97% | 5.01% | -8.04% | 3.99% |
| pfet XL fast leg | +0.09% | 1.90% | -3.38% | 2.45% |
| pfet XL slow leg | +0.95% | 4.13% | +7.06% | 5.59% |
| pfet EOT fast leg | -0.21% | 0.27% | -0.48% | 0.21% |
| pfet EOT slow leg | +0.08% | 0.12% | +0.19% | 0.21% |
