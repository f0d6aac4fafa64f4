# Stage 2: matching circuits and the virtual population

Every figure below comes from `imsep population` runs on this machine's ngspice, one a flavour, at TT and 25 C:

| Flavour | Command | Commit | Date | ngspice seconds: sensitivities, populations |
|---|---|---|---|---|
| R | `imsep population --flavour R` | bca8a02 | 2026-12-21 | 12, 291 |
| L | `imsep population --flavour L` | bca8a02 | 2026-12-21 | 12, 207 |
| SL | `imsep population --flavour SL` | bca8a02 | 2026-12-21 | 13, 210 |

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
| R | 5 | 6 | pfet XL slow leg | 0.168 against 0.2 |
| L | 6 | 6 | pfet XL slow leg | 0.184 against 0.2 |
| SL | 2 | 6 | pfet XL slow leg | 0.0963 against 0.2 |

Predicted spreads for R at K = 6:

| Item | Planted | Predicted sd | Figure | Bound |
|---|---|---|---|---|
| nfet PHIG within | 0.015 | 0.000186 | 0.0373 | 0.2 |
| nfet U0 within | 0.03 | 0.00051 | 0.051 | 0.2 |
| nfet XL within | 5e-10 | 9.61e-12 | 0.0577 | 0.2 |
| nfet EOT within | 0 | 7.87e-06 | 0.00486 | 0.01 |
| pfet PHIG within | 0.015 | 0.000177 | 0.0354 | 0.2 |
| pfet U0 within | 0.03 | 0.000536 | 0.0536 | 0.2 |
| pfet XL within | 5e-10 | 1.03e-11 | 0.0618 | 0.2 |
| pfet EOT within | 0 | 2.24e-06 | 0.00259 | 0.01 |
| nfet PHIG fast leg | 0.015 | 0.00037 | 0.0739 | 0.2 |
| nfet PHIG slow leg | 0.015 | 0.00037 | 0.0739 | 0.2 |
| nfet U0 fast leg | 0.03 | 0.00105 | 0.105 | 0.2 |
| nfet U0 slow leg | 0.03 | 0.00105 | 0.105 | 0.2 |
| nfet XL fast leg | 1e-09 | 1.34e-11 | 0.0403 | 0.2 |
| nfet XL slow leg | 5e-10 | 1.56e-11 | 0.0936 | 0.2 |
| nfet EOT fast leg | 0.1 | 0.000626 | 0.0188 | 0.2 |
| nfet EOT slow leg | 0.1 | 0.000626 | 0.0188 | 0.2 |
| pfet PHIG fast leg | 0.015 | 0.000368 | 0.0737 | 0.2 |
| pfet PHIG slow leg | 0.015 | 0.000368 | 0.0737 | 0.2 |
| pfet U0 fast leg | 0.03 | 0.00137 | 0.137 | 0.2 |
| pfet U0 slow leg | 0.03 | 0.00137 | 0.137 | 0.2 |
| pfet XL fast leg | 1e-09 | 2.46e-11 | 0.0737 | 0.2 |
| pfet XL slow leg | 5e-10 | 2.8e-11 | 0.168 | 0.2 |
| pfet EOT fast leg | 0.1 | 0.000451 | 0.0135 | 0.2 |
| pfet EOT slow leg | 0.1 | 0.000451 | 0.0135 | 0.2 |
