# Reference responses

`kabis curves` computes the responses that our filters must realise, so that the sizing, the trim and the benches are held against an exact figure. It covers the DAPGF and the OZGF of "Introducing the Differentiated All-Pole and One-Zero Gammatone Filter Responses and their Analog VLSI Log-domain Implementation", equations (1.7) to (1.10), and the biquad's own lowpass (1.11) and 2-pole 1-zero (1.13) outputs.

## Responses

With D(s) = s^2 + (w0/Q)s + w0^2, we use:

| Kind | H(s) | Equations | Order |
|---|---|---|---|
| dapgf | w0^(2N-1) s / D^N | (1.7), as the cascade (1.9) | N >= 1 |
| ozgf | w0^(2N-1) (s + w0/Q) / D^N | (1.8) with a = w0/Q, as the cascade (1.10) | N >= 1 |
| lowpass | w0^2 / D | (1.11) | 1 |
| 2p1z | w0 (s + w0/Q) / D | (1.13) | 1 |

K = w0^(2N-1) gives the DAPGF a gain of exactly Q^N at w0 and the OZGF a gain of 1/Q at DC. The OZGF of order 1 is the 2p1z. Without `--f0` every frequency is given over f0, and `--f0` only scales the frequency axis.

## Forms of (1.10) and (1.13)

Our text copy of the paper carries two transcription errors, and we use the forms that the paper's own derivation requires:

- In (1.10) the copy prints the exponents of w0 as 2^(N-1) and 2^(N-2). We use 2N-1 and 2N-2, which is the K chosen before (1.9).
- In (1.13) the copy prints the numerator as (Io/nCUT)[s + (Co/NCUT)/(Io/IQ)]. We use (Io/nCUT)[s + (Io/nCUT)/(Io/IQ)], that is w0(s + w0/Q), with its zero at the a = w0/Q that the paper chooses for the OZGF.

The copy also prints O for Q in (1.8) and in Q = Io/IQ after (1.13). The command proves with sympy, for a symbolic order N and Q, that:

- |H_DAPGF(j w0)| = Q^N
- the cascade (1.9) equals (1.7)
- the cascade (1.10) with w0^(2N-2) equals (1.8) with K = w0^(2N-1) and a = w0/Q
- the OZGF of order 1 equals (1.13) in our form

The proof therefore confirms both forms. The printed exponent 2^(N-1) agrees with (1.8) at N = 1 only, and the tests show that it differs at N = 3. Our form of (1.13) is the "lossy bandpass biquad" into which the paper splits the OZGF. An identity that sympy cannot reduce to zero is printed as NOT PROVED, and the command then exits with 1.

## Figures

For every Q the command prints one row: the peak gain, the frequency of the peak, the gain at f0, the low and high 3 dB edges, the 3 dB bandwidth between them and the gain at f0/100. Each column has one precision: 3 decimals in dB, 5 decimals over f0, and in Hz as many decimals as resolve 1e-5 of f0. Q takes the fewest decimals that show every Q of the family, and a value that rounds to zero is printed without its sign. A peak or an edge at DC is printed as DC. The kind may be given in any case (`--kind DAPGF`). The whole family goes to `build/curves/KIND_orderN.csv` (frequency and the gain in dB for every Q, 401 points from f0/100 to 100 f0) and to a plot of the same name.

The peak is found on the analytic magnitude. A grid of 1601 logarithmic points from 1e-4 f0 to 1e4 f0, with 401 more points spaced 0.05/Q around f0, only brackets the local maxima. Each maximum is then refined by a bounded scalar search (`scipy.optimize.minimize_scalar`) in log frequency, and the greatest of them and the DC gain is the peak. The 3 dB edges are the nearest crossings of the peak less 3.0103 dB on each side, found by `brentq`. Where the response stays within 3 dB of its peak down to DC, the band runs from DC and the command says so under the table.

The search fails, and so does the command, when the response still rises at the top of the grid, peaks under its bottom, or is not finite. We therefore hold Q between 0.01 and 1000, the order between 1 and 16, and a family to 100 values of Q.

## Results

`kabis curves --kind dapgf --order 4 --q 1,2,5,10`:

| Q | Peak (dB) | Peak (f/f0) | Gain at f0 (dB) | 3 dB low edge (f/f0) | 3 dB high edge (f/f0) | 3 dB bandwidth (f/f0) | Gain at f0/100 (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 2.613 | 0.80546 | 0.000 | 0.57770 | 1.01477 | 0.43707 | -39.998 |
| 2 | 24.704 | 0.95259 | 24.082 | 0.84023 | 1.05907 | 0.21884 | -39.997 |
| 5 | 56.016 | 0.99249 | 55.918 | 0.94847 | 1.03556 | 0.08709 | -39.997 |
| 10 | 80.024 | 0.99812 | 80.000 | 0.97625 | 1.01976 | 0.04351 | -39.997 |

`kabis curves --kind ozgf --order 4 --q 1,2,5,10`:

| Q | Peak (dB) | Peak (f/f0) | Gain at f0 (dB) | 3 dB low edge (f/f0) | 3 dB high edge (f/f0) | 3 dB bandwidth (f/f0) | Gain at f0/100 (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 6.846 | 0.74858 | 3.010 | 0.44824 | 0.97142 | 0.52318 | 0.002 |
| 2 | 25.764 | 0.94896 | 25.051 | 0.83464 | 1.05563 | 0.22099 | -6.016 |
| 5 | 56.188 | 0.99239 | 56.088 | 0.94834 | 1.03545 | 0.08711 | -13.965 |
| 10 | 80.068 | 0.99812 | 80.043 | 0.97624 | 1.01975 | 0.04351 | -19.953 |

## The 80 dB check

The requirements ask that a 4th-order DAPGF at Q = 10 peaks at Q^N, which is 80 dB. For every DAPGF row the command prints the exact gain at w0 from sympy, the numerical peak and its frequency, and how far the peak lies from Q^N and where. `kabis curves --kind dapgf --order 4 --q 10` prints:

    check Q 10: exact gain at w0 |H(j w0)| = Q^4 = 10000 (80.000 dB)
      numerical peak 10028.2 (80.0244 dB) at 0.998124 f0
      the peak lies 0.0244 dB above Q^4 and 0.188 % below f0, within 0.1 dB of Q^4

The peak of the DAPGF lies a little below w0 and a little above Q^N, because the numerator s rises slower than the N resonances fall. Setting the derivative of |H|^2 to zero, with u = (w/w0)^2 and c = 1/Q^2, gives (2N-1)u^2 - (N-1)(2-c)u - 1 = 0, and the tests hold the search to this root. We take "peaks at Q^N" to hold when the peak lies within 0.1 dB of Q^N. At order 4 this holds from Q = 5 (0.098 dB) upward and fails at Q = 2 (0.62 dB) and Q = 1 (2.61 dB), so it is a statement about high Q. The verdict is printed and does not change the exit status. The command exits with 1 only when an exact identity fails or the search returns less than the exact gain at w0.

## The 2-pole 1-zero peak and the gain row

The gain row of the specification holds the trimmed peak of the 2-pole 1-zero output at Q = 5 to 20*log10(5) +/- 0.5 dB. The ideal response already lies above the centre of that window. Its gain at w0 is sqrt(Q^2 + 1), and its peak lies at u = sqrt(1 + 2c) - c.

| Figure at Q = 5 | Value |
|---|---|
| 20*log10(Q) | 13.9794 dB |
| window of the gain row | 13.4794 dB to 14.4794 dB |
| ideal 2p1z gain at f0 | 14.1497 dB |
| ideal 2p1z peak | 14.1498 dB at 0.999615 f0 |
| peak above 20*log10(Q) | 0.1704 dB |
| room left to the top of the window | 0.3296 dB |
| room left to the bottom of the window | 0.6704 dB |

A circuit that realises (1.13) exactly therefore reads 0.17 dB high on the gain row, and the trim has 0.33 dB of the window left above it.

For the lowpass and the 2p1z, the check line of every Q gives the peak and its distance from 20*log10(Q), and whether it lies within the gain row's 0.5 dB of it. `kabis curves --kind 2p1z --q 5` prints:

    check Q 5: peak 14.1498 dB at 0.999615 f0, 0.1704 dB above 20*log10(Q) = 13.9794 dB, within 0.5 dB of 20*log10(Q)

As for the DAPGF, the verdict is printed and does not change the exit status.

## What the tests cover

- Hand values. The DAPGF of order 1 is the bandpass biquad and peaks at exactly Q at w0 with a band of f0/Q. The OZGF tail at DC is 1/Q. The lowpass peaks at Q/sqrt(1 - 1/4Q^2) at sqrt(1 - 1/2Q^2) f0, and the DAPGF and 2p1z peaks match the closed forms above.
- A second computation. `scipy.signal.freqs` on the expanded polynomials agrees with our magnitude, peak, 3 dB edges, gain at f0 and gain at f0/100 to 1e-6 dB or better for every kind (order 3 for the DAPGF and OZGF, order 1 for the biquad outputs, Q = 3.7). The magnitude also matches the sympy expression at five frequencies.
- The peak search on two peaks of unequal height in both orders, on a DC maximum against a resonance both ways, and its failures on a rising, a too-low and a non-finite response.
- Every bad input of the command: an unknown kind (nokit), an order of 0, below 0, above 16, not whole, or other than 1 for lowpass and 2p1z, Q at or below 0, outside 0.01 to 1000, repeated, a reversed or garbled range, too many values, and an f0 of 0, below 0, nan, inf or garbage. Each ends in a one-line error, a non-zero exit and no file in the output folder.
- The printed table. Every column keeps one precision and prints no negative zero over five families (a lowpass at Q = 0.7 has a gain at f0/100 a few micro-dB below zero), the columns carry their names, a lowpass band from DC shows DC as its low edge and its high edge as its bandwidth, and the kind is taken in any case.
- The check lines of the lowpass and the 2p1z, which carry a verdict at 0.4999 dB and 0.5001 dB from 20*log10(Q) on either side.

These are responses of ideal transfer functions. Nothing here is simulated, and the circuit's own lowpass and 2p1z outputs are held against them by the trim benches, which are not built yet.
