# drsar system model: datasheet

Written by `drsar fft --mc 30 --seed 11` at commit 250bd3dd7f4a (specification sha256 2f496e571c789b55c4475eeca4812ca93dd782473c6252e2b82a60da51b2ae12); the figures are in build/system/fft.json. Verdict of the command: PASS.

What this is: a behavioural model of the converter, run in numpy, not a circuit simulation and not an extracted view. The DAC's weights come from nodal analysis of the specification's capacitors with one Monte Carlo draw of capacitor mismatch per die (the kit's cap_mim_m3_1 mismatch model, binding, and 5 % on every capacitor, stress); each comparator is a threshold with its input-referred noise and a residual offset, the sampled kT/C noise is added, every sample is converted twice (offset double conversion) and the LMS of Nunes Section II-B learns the weights from the decisions. Each of 30 draws (seed 11) per mismatch case runs at every sign-off corner (tt, ss, ff) with noise off and on, and a coherent 512-point FFT (bin 53, fin 1.035 MHz, fs 10 MS/s, -1.0 dBFS) gives ENOB, SNDR, SFDR and THD. Every figure here is behavioural, not extracted: no figure on this page is a sign-off of the extracted converter.

## Rows

The least figure over every kit-mismatch draw and corner, after calibration, ODC on, noise on (spec [rows]).

| row | kind | limit | model figure | verdict | basis |
|---|---|---|---|---|---|
| enob | binding | >= 10.50 bit | 10.61 bit (ss, draw 10) | PASS | behavioural, not extracted |
| sfdr | binding | >= 75.0 dB | 77.6 dB (tt, draw 6) | PASS | behavioural, not extracted |
| enob_stretch | stretch | >= 11.50 bit | 10.61 bit (ss, draw 10) | FAIL | behavioural, not extracted |

- enob: behavioural, not extracted: least over 30 kit-mismatch draws x 3 corners, after calibration, ODC on, noise on: 10.61 bit (ss, draw 10)
- sfdr: behavioural, not extracted: least over 30 kit-mismatch draws x 3 corners, after calibration, ODC on, noise on: 77.63 dB (tt, draw 6)
- enob_stretch: behavioural, not extracted: least over 30 kit-mismatch draws x 3 corners, after calibration, ODC on, noise on: 10.61 bit (ss, draw 10)

## Checks

Each is a term of the command's verdict.

| term | verdict | detail |
|---|---|---|
| sine_fit | PASS | 1440 records: FFT against the sine fit (SNDR: four-parameter fit; SFDR, THD: direct sum over its residual) within sndr_db 0.0803 dB, sfdr_db 0.0000 dB, thd_db 0.0000 dB (tolerance 0.3 dB) |
| lms | PASS | 360 loops converged; largest mu_w lambda_max 0.131 (< 2) |
| noise | PASS | noise-only SNDR from the FFT against the sum of the noise powers measured apart (comparators, all): largest difference 0.144 dB (ff, all; tolerance 0.3 dB) |
| rows | PASS | the binding rows' model figures meet their limits |

## Distributions

### kit mismatch

| mode | noise | loops | ENOB min | ENOB p5 | ENOB median | SFDR min | THD max (worst) |
|---|---|---|---|---|---|---|---|
| before | off | 90 | 11.06 bit | 11.09 bit | 11.20 bit | 80.4 dB | -77.7 dB |
| before | on | 90 | 10.62 bit | 10.66 bit | 10.86 bit | 80.0 dB | -77.4 dB |
| after | off | 90 | 11.05 bit | 11.13 bit | 11.23 bit | 79.9 dB | -80.4 dB |
| after | on | 90 | 10.61 bit | 10.71 bit | 10.88 bit | 77.6 dB | -77.1 dB |
| frozen_odc_off | off | 90 | 10.57 bit | 10.60 bit | 10.70 bit | 78.2 dB | -76.7 dB |
| frozen_odc_off | on | 90 | 10.19 bit | 10.21 bit | 10.36 bit | 76.7 dB | -76.0 dB |
| true | off | 90 | 11.07 bit | 11.14 bit | 11.21 bit | 80.5 dB | -82.6 dB |
| true | on | 90 | 10.61 bit | 10.68 bit | 10.88 bit | 80.0 dB | -77.6 dB |

### stress mismatch (5 % every C)

| mode | noise | loops | ENOB min | ENOB p5 | ENOB median | SFDR min | THD max (worst) |
|---|---|---|---|---|---|---|---|
| before | off | 90 | 5.02 bit | 5.20 bit | 6.01 bit | 36.6 dB | -32.7 dB |
| before | on | 90 | 5.02 bit | 5.21 bit | 6.01 bit | 36.6 dB | -32.7 dB |
| after | off | 90 | 10.84 bit | 11.03 bit | 11.24 bit | 79.8 dB | -78.7 dB |
| after | on | 90 | 10.52 bit | 10.69 bit | 10.86 bit | 80.1 dB | -77.6 dB |
| frozen_odc_off | off | 90 | 10.51 bit | 10.60 bit | 10.77 bit | 76.9 dB | -76.8 dB |
| frozen_odc_off | on | 90 | 10.07 bit | 10.17 bit | 10.35 bit | 74.9 dB | -73.8 dB |
| true | off | 90 | 10.83 bit | 10.98 bit | 11.18 bit | 79.9 dB | -80.4 dB |
| true | on | 90 | 10.57 bit | 10.63 bit | 10.84 bit | 80.3 dB | -78.1 dB |

Modes: before = planned weights, ODC on; after = LMS weights, ODC on (the binding rows); frozen_odc_off = LMS weights frozen, one conversion a sample; true = the draw's own weights, ODC on.

## Plan (drsar plan)

Read from build/system/plan.json.

- full scale, differential peak-to-peak, input-referred: 3.6 V
- 12-bit LSB, input-referred: 878.9 uV
- smallest step at the comparator: 0.4824 mV
- input gain G: 0.9957
- perturbation (C_P), smallest steps: 16
- perturbation, 12-bit LSB of one conversion: 8.819
- kT/C at the nominal corner, input-referred: 39.4 uV
- ENOB ceiling of kT/C alone (nominal corner): 14.69 bit
- least redundancy margin, smallest steps: 0
- verdict (redundancy gaps): pass

| step | bit | comparator | capacitor | weight (steps) | weight (LSB) | margin (steps) | margin (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 13 | comp4 | C_MSB6 | 1718 | 947.1 | 279.1 | 134.6 mV |
| 2 | 12 | comp4 | C_MSB5 | 923.6 | 509.1 | 150.1 | 72.38 mV |
| 3 | 11 | comp4 | C_MSB4 | 496.7 | 273.8 | 80.35 | 38.76 mV |
| 4 | 10 | comp4 | C_MSB3 | 266.8 | 147.1 | 43.42 | 20.94 mV |
| 5 | 9 | comp4 | C_MSB2 | 143.6 | 79.13 | 23.08 | 11.13 mV |
| 6 | 8 | comp4 | C_MSB1 | 77.18 | 42.54 | 12.3 | 5.931 mV |
| 7 | 7 | comp3 | C_MSB0 | 41.49 | 22.87 | 6.486 | 3.129 mV |
| 8 | 6 | comp3 | C_LSB6 | 22.26 | 12.27 | 3.46 | 1.669 mV |
| 9 | 5 | comp3 | C_LSB5 | 11.97 | 6.598 | 1.78 | 0.8586 mV |
| 10 | 4 | comp2 | C_LSB4 | 6.43 | 3.544 | 0.89 | 0.4293 mV |
| 11 | 3 | comp2 | C_LSB3 | 3.46 | 1.907 | 0.4 | 0.1929 mV |
| 12 | 2 | comp2 | C_LSB2 | 1.86 | 1.025 | 0.14 | 0.06753 mV |
| 13 | 1 | comp1 | C_LSB1 | 1 | 0.5512 | 0 | 0 mV |
| 14 | 0 | comp1 | none | 0.5 | 0.2756 | not given | not given |

units and margin: units of the smallest switched step.

## Derived limits (spec [budgets])

- budgets.timing.sampling: <= 2e-08 s. Derivation: The track time the bootstrapped input switches get each sample: 13-bit settling of about 8.2 pF of sampling capacitance per side needs a time constant of at most 20 ns / ln(2^14) = 2.1 ns (on-resistance 250 ohm or less). Source: system model, timing split of the binding ODC-time row.
- budgets.timing.decision: <= 1e-09 s. Derivation: CLK rise to READY rise of the comparator of a step, at +-1 mV. Source: system model, timing split of the binding ODC-time row.
- budgets.timing.reset: <= 3e-10 s. Derivation: CLK fall to the comparator's reset (READY low, outputs and latch nodes back). Source: system model, timing split of the binding ODC-time row.
- budgets.timing.delay: <= 4e-10 s. Derivation: The current-starved delay at its longest setting (Nunes Section II-E), which is also the DAC's settling time. Source: system model, timing split of the binding ODC-time row; Nunes Section II-E (tunable delay 140 to 400 ps).
- budgets.timing.logic: <= 3e-10 s. Derivation: READY to the DAC switch and the next CLK through the SAR logic. Source: system model, timing split of the binding ODC-time row.
- budgets.timing.odc_turnaround: <= 1e-09 s. Derivation: After each conversion: every switched capacitor back to V_CM and C_P to the other reference, settled. Source: system model, timing split of the binding ODC-time row.
- budgets.comparators.comp1.noise: <= 1000.0 uV. Derivation: See the comment above [budgets.comparators.comp1.noise]: power-optimal allocation, ENOB row + 0.2 bit at ss. Source: system model, power-optimal noise allocation (drsar budget); drsar requirements, binding rows (ENOB); Nunes Section II-C.
- budgets.comparators.comp1.energy: <= 1.5e-13 J. Derivation: comp4's 140 fJ + kappa (1/(1.0 mV)^2 - 1/(2.6 mV)^2) = 146.9 fJ, rounded up to 150 fJ; see the comment above. Source: system model, power split (drsar budget); drsar requirements, binding rows (power); Nunes Table I.
- budgets.comparators.comp2.noise: <= 530.0 uV. Derivation: See the comment above [budgets.comparators.comp1.noise]: power-optimal allocation, ENOB row + 0.2 bit at ss. Source: system model, power-optimal noise allocation (drsar budget); drsar requirements, binding rows (ENOB); Nunes Section II-C.
- budgets.comparators.comp2.energy: <= 1.7e-13 J. Derivation: comp4's 140 fJ + kappa (1/(0.53 mV)^2 - 1/(2.6 mV)^2) = 167.8 fJ, rounded up to 170 fJ; see the comment above. Source: system model, power split (drsar budget); drsar requirements, binding rows (power); Nunes Table I.
- budgets.comparators.comp3.noise: <= 860.0 uV. Derivation: See the comment above [budgets.comparators.comp1.noise]: power-optimal allocation, ENOB row + 0.2 bit at ss. Source: system model, power-optimal noise allocation (drsar budget); drsar requirements, binding rows (ENOB); Nunes Section II-C.
- budgets.comparators.comp3.energy: <= 1.5e-13 J. Derivation: comp4's 140 fJ + kappa (1/(0.86 mV)^2 - 1/(2.6 mV)^2) = 149.8 fJ, rounded up to 150 fJ; see the comment above. Source: system model, power split (drsar budget); drsar requirements, binding rows (power); Nunes Table I.
- budgets.comparators.comp4.noise: <= 2600.0 uV. Derivation: See the comment above [budgets.comparators.comp1.noise]: the low end of the range comparator 4's flat optimum visits. Source: system model, power-optimal noise allocation (drsar budget); drsar requirements, binding rows (ENOB); Nunes Section II-C.
- budgets.power.dac: <= 3e-11 J. Derivation: DAC energy per sample from the references at the worst corner (ff, 26.76 pJ in the model) plus 10 % for extracted parasitics, rounded up to 30 pJ; see the comment above. Source: system model, power split (drsar budget, drsar.system.energy, drsar energy-check); drsar requirements, binding rows (power).
- budgets.power.rest: <= 0.000258 W. Derivation: 600 uW - 10 MS/s x 30 pJ (DAC) - 10 MS/s x 4.20 pJ (comparators 1-4 at their energy limits) = 258 uW for the bootstrapped switches, the delay and the SAR logic together, at every corner. Source: system model, power split (drsar budget); drsar requirements, binding rows (power).
- budgets.offsets.comp4_comp3: <= 7900.0 uV. Derivation: Largest difference between comparators 4 and 3 (steps 6 \| 7) keeping the ENOB and SFDR rows; see the comment above. Source: system model, offset difference per comparator boundary (drsar budget); drsar requirements, binding rows (ENOB, SFDR, offset difference).
- budgets.offsets.comp3_comp2: <= 3400.0 uV. Derivation: Largest difference between comparators 3 and 2 (steps 9 \| 10) keeping the ENOB and SFDR rows; see the comment above. Source: system model, offset difference per comparator boundary (drsar budget); drsar requirements, binding rows (ENOB, SFDR, offset difference).
- budgets.offsets.comp2_comp1: <= 3800.0 uV. Derivation: Largest difference between comparators 2 and 1 (steps 12 \| 13) keeping the ENOB and SFDR rows; see the comment above. Source: system model, offset difference per comparator boundary (drsar budget); drsar requirements, binding rows (ENOB, SFDR, offset difference).

## Plots

![spectrum_kit](system/spectrum_kit.png)

spectrum_kit.png: Output spectrum of draw 0 of the kit mismatch case at ss, noise on, ODC on, with the planned weights (before) and the LMS weights (after); 512-point coherent FFT, no window, 0 dBFS = a full-scale sine.

![spectrum_stress](system/spectrum_stress.png)

spectrum_stress.png: Output spectrum of draw 0 of the stress mismatch (5 % every C) case at tt, noise on, ODC on, with the planned weights (before) and the LMS weights (after); 512-point coherent FFT, no window, 0 dBFS = a full-scale sine.

![lms_kit](system/lms_kit.png)

lms_kit.png: |LMS weight - the draw's own weight| of every decision against the LMS update count: kit mismatch, draw 0, tt, noise off and on; dotted lines: the step-size changes of the schedule mu_w 0.03125 x 8192, mu_w 0.0078125 x 16384, mu_w 0.001953125 x 32768.

![lms_stress](system/lms_stress.png)

lms_stress.png: |LMS weight - the draw's own weight| of every decision against the LMS update count: stress mismatch (5 % every C), draw 0, tt, noise off and on; dotted lines: the step-size changes of the schedule mu_w 0.03125 x 8192, mu_w 0.0078125 x 16384, mu_w 0.001953125 x 32768.

![enob_vs_noise](system/enob_vs_noise.png)

enob_vs_noise.png: Least ENOB after calibration over 4 draw(s) of the kit case at ss, noise on, against each comparator's noise, the others held at their limits; dashed verticals: each comparator's noise limit.

![enob_hist](system/enob_hist.png)

enob_hist.png: ENOB after calibration of every kit-mismatch draw (30) at every corner, noise on, ODC on, stacked by corner.

## Not run or not shown here

- the extracted weights (drsar fft --extracted): wait for the DAC layout; every figure above uses the weights of the specification's capacitors
- the major-carry codes at transistor level: wait for the converter
- no figure here is from an extracted netlist or a transistor-level run of the converter
- the noise check's kT/C-alone case is recorded in build/system/fft.json, not judged: 40 uV of kT/C only partly dithers the smallest step, and neither quantisation estimate predicts that case to the check's tolerance (drsar/system/noisecheck.py); the cases judged are comparators alone and everything on
- the stretch sample-rate rows (17.5 MS/s with ODC, 35 MS/s with frozen weights): the model has no time; the frozen-weight, ODC-off figures above are that mode's ENOB at 10 MS/s
