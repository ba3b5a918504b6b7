# Describing-function analysis

`dldo_sizer.df` predicts the possible limit cycles of a D-LDO with a sampled comparator, a bidirectional shift register and beta auxiliary units, following "Limit Cycle Oscillation Reduction for Digital Low Dropout Regulators", Sections II and III, equations (1) to (11) and Table I. It covers beta from 0 to 5 and modes M from 1 to 8.

## Model

| quantity | source | form used |
|---|---|---|
| S(z) | equation (1) | 1 / (z - 1) |
| S'(z) | equation (9) | S(z) + beta / 2 |
| P(z) | equation (2) | I_UNIT R_eff (1 - a) / (z - a), with a = exp(-T_S / tau) |
| R_eff | Section II | R_LOAD parallel R_PASS, R_PASS = VDS / I_LOAD, R_LOAD = VOUT / I_LOAD (resistive) or open (current sink) |
| N(A, phi) | equation (5) | with T_S set to 1, see below |
| theta_N, theta_S, theta_P | Table I | as printed |
| theta_S' | equation (10) | atan2(-cos(pi/2M), (beta - 1) sin(pi/2M)) |

A mode M is possible at a load when the phase part of condition (6) has a solution phi inside the open interval (0, pi/M). Its amplitude A follows from the magnitude part of (6). At beta = 0 the phase solution is equation (7), and at beta = 1 it is equation (11).

The tool reports two forms of the plant phase. The `table` form uses theta_P of Table I, which is the continuous-time phase of the hold and the RC pole. The `exact` form uses the phase of P(z) from equation (2) at z = exp(j pi / M). Both forms use the magnitude of P(z) from equation (2). The paper's qualitative results are tested with the `table` form, as the paper states them.

Three points of the paper's equations are handled differently from their printed form:

- Equation (5) carries a factor 1/T_S, which belongs to an impulse-sampled comparator output. Equation (2) already contains the zero-order hold, so the tool uses (5) with T_S = 1 and the loop gain of (6) stays dimensionless.
- Equation (10) as printed divides by zero at beta = 1 and takes the wrong branch for beta below 1. The tool uses the quadrant-correct form above, which equals theta_S of Table I at beta = 0 and -pi/2 at beta = 1 for every M.
- At beta = 1 and M = 1 the phase condition has a solution, but S'(z) is zero at z = -1, so the amplitude is zero and no oscillation can build up. The tool drops that mode, which agrees with the paper's argument below equation (11).

## Amplitude

For mode 1 with tau much shorter than T_S, the magnitude condition gives A = (beta - 1) I_UNIT R_eff (1 - a) / (1 + a). That is the peak-to-peak step of the output between the two codes of the limit cycle, because equation (5) counts the Nyquist-rate component of the decision sequence twice at M = 1. For example, 100 uA into R_eff = 83.3 ohm with beta = 2 gives 8.33 mV (`tests/test_df.py`, hand calculation).

## Results at the paper's conditions

`dldo-sizer paper` uses 1 nF, VIN 0.6 V, VREF 0.5 V, 1 MHz over 1 to 20 mA, and 1 to 256 MHz at 1 mA. The paper gives no unit current. Section III states a largest amplitude of 11 mV at 1 mA with beta = 2. With tau / T_S = 0.083 there, the mode-1 amplitude above gives I_UNIT = 132 uA, which is kept in `dldo_sizer/paper.py` only.

The table form reproduces the paper's qualitative results over the whole load range at 1 MHz. Beta = 0 allows modes 2 and 3 and never mode 1. Beta = 1 allows only mode 2. Beta = 2 to 5 allow only mode 1, with an amplitude that grows as beta - 1. The tests sweep 400 loads from 1 to 20 mA.

## Finding: the exact plant phase allows mode 2 at beta = 2

With the exact phase of P(z), beta = 2 and M = 2 give phi = pi/2 - atan(a). This lies inside (0, pi/2) at every finite tau, so mode 2 is a possible limit cycle next to mode 1. At the paper's 1 mA point a = exp(-12), and the exact form lists modes 1 and 2 with the same amplitude. Summed as one number, phi would round onto the edge of the interval once a falls below the double-precision resolution of pi/2 (about exp(-36), so above 3 mA at the paper's conditions), and the mode would drop out at the heavier loads only because of rounding. The tool therefore writes phi as a part that does not depend on the pole, which lands exactly on pi/M here, less a small part (atan(a) here) computed on its own (`phase_parts` in `dldo_sizer/df.py`), and lists the mode at every load; where the margin is below 1e-9 rad it marks the mode as on the edge and gives the margin. The table form does not see this mode. In the same way the exact form moves the beta = 0 modes up by one (modes 3 and 4 at every load from 1 to 20 mA; mode 4 sits on the upper edge of its interval and mode 2 just below the lower edge of its own, so mode 2 is never listed), because the exact plant delays by a whole sample at short tau where Table I has half a sample. Which orbit the loop settles in is decided by the sampled-data model, and the describing function only lists the candidates.

## Speed

A map of 64 sampling frequencies by 20 loads by 6 values of beta (7,680 points, modes 1 to 8) took 0.28 s (`python3 -m tests.bench_df`, one core of the development machine).
