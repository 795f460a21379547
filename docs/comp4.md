# comp4: datasheet

Written by `drsar signoff comp4` at commit 250bd3dd7f4a from the files under build/comp4/ (listed below). The figures were made by the commands named with each view. Limits are the specification's (spec/drsar.toml, [cells.comp4.limits]); a limit is never revised.

Function: OUTP high when INP > INN; READY = OUTP or OUTN: it rises when a decision is out and falls once the latch and the outputs have been reset (CLK low). Ports, in order: VDD VSS CLK INP INN OUTP OUTN READY.

Corners (spec [corners], judged in every view of [signoff]): tt (tt models, 27 C, 1.8 V); ss (ss models, 85 C, 1.62 V); ff (ff models, -40 C, 1.98 V).
Bench conditions (spec [cells.comp4.conditions]): vcm 0.9 V, cload 5 fF, fclk 250 MHz, duty 50 %, tedge 30 ps, vin_decision 1 mV and -1 mV.

## Verdict

| term | verdict | detail |
|---|---|---|
| schematic figures | FAIL | schematic.corners.tt.noise is missing (tt); schematic.corners.ss.noise is missing (ss); schematic.corners.ff.noise is missing (ff) |
| extracted figures | FAIL | energy past the specification's <= 140 fJ at tt, ff (worst 173.9 fJ at ff); extracted.corners.tt.noise is missing (tt); extracted.corners.ss.noise is missing (ss); extracted.corners.ff.noise is missing (ff) |
| Magic DRC | PASS | 0 errors |
| KLayout DRC | PASS | 0 errors |
| LVS | PASS | circuits match uniquely, no property errors, pins match |
| port order | PASS | VDD VSS CLK INP INN OUTP OUTN READY |
| guard ring | PASS | 1 ring(s), 15 of 15 device diffusions enclosed, contacted on every side, on VSS |
| extraction | PASS | the extracted netlist matches the reference in netgen, holds a plausible parasitic capacitance on every routed net, every nfet body on VSS |
| report chain | PASS | GDS -> DRC, LVS, ring, extraction -> extracted netlist -> extracted bench: every sha256 matches |
| independent comparison | PASS | 30 judged figures (figure x corner x view) agree with the independent bench within their tolerances |

Misses on the unmet list (`drsar unmet`): schematic noise, extracted energy, extracted noise.

## Schematic figures

Made by `drsar bench comp4 --mc 30 --seed 11` at commit 250bd3dd7f4a (netlist build/comp4/netlist/comp4.spice; its sha256 matches the file now).

| figure | tt | ss | ff | worst corner | limit | margin | verdict |
|---|---|---|---|---|---|---|---|
| energy | 110 fJ | 91.22 fJ | 129.7 fJ | ff: 129.7 fJ | <= 140 fJ | 10.28 fJ | PASS |
| offset_sigma | 14.32 mV | 14.62 mV | 14.05 mV | ss: 14.62 mV | <= 46.1 mV | 31.48 mV | PASS |
| t_decision | 0.4605 ns | 0.6778 ns | 0.3201 ns | ss: 0.6778 ns | <= 1 ns | 0.3222 ns | PASS |
| t_reset | 0.1592 ns | 0.236 ns | 0.1123 ns | ss: 0.236 ns | <= 0.3 ns | 0.064 ns | PASS |
| back_to_back_errors | 0 decisions | 0 decisions | 0 decisions | tt: 0 decisions | <= 0 decisions | 0 decisions | PASS |
| noise | not measured (FAIL) | not measured (FAIL) | not measured (FAIL) | none | <= 2.6 mV | none | FAIL (on unmet list) |

- failed (noise at tt): schematic.corners.tt.noise is missing
- failed (noise at ss): schematic.corners.ss.noise is missing
- failed (noise at ff): schematic.corners.ff.noise is missing

Monte Carlo (schematic, mismatch models): offset before trim

| corner | n | seed | mean | sigma | 95 % CI of sigma | distinct offsets | sigma with no mismatch (at most) |
|---|---|---|---|---|---|---|---|
| tt | 30 | 11 | -0.05188 mV | 14.32 mV | 11.41 mV .. 19.25 mV | 30 | 0.004656 mV |
| ss | 30 | 11 | -0.05524 mV | 14.62 mV | 11.65 mV .. 19.66 mV | 30 | 0.004656 mV |
| ff | 30 | 11 | -0.05066 mV | 14.05 mV | 11.19 mV .. 18.88 mV | 30 | 0.004656 mV |

t_reset is the last of READY's fall, the outputs' fall and the regeneration nodes' return ([cells.comp4.reset]); the last part at each corner: tt ready, ss ready, ff ready.

Independent comparison (schematic; `drsar crosscheck comp4`, a second bench that shares no measurement code with the first: see drsar.bench.crosscheck for what they share and how each tolerance is derived): PASS.

| figure | tt: bench 1 / independent (tolerance) | ss: bench 1 / independent (tolerance) | ff: bench 1 / independent (tolerance) |
|---|---|---|---|
| energy | 110 fJ / 110 fJ (0.11 fJ) AGREE | 91.22 fJ / 91.22 fJ (0.09122 fJ) AGREE | 129.7 fJ / 129.7 fJ (0.1297 fJ) AGREE |
| offset_sigma | 14.32 mV / 14.23 mV (0.1796 mV) AGREE | 14.62 mV / 14.61 mV (0.165 mV) AGREE | 14.05 mV / 14.08 mV (0.1548 mV) AGREE |
| t_decision | 0.4605 ns / 0.4605 ns (0.0004605 ns) AGREE | 0.6778 ns / 0.6778 ns (0.0006778 ns) AGREE | 0.3201 ns / 0.3201 ns (0.0003201 ns) AGREE |
| t_reset | 0.1592 ns / 0.1592 ns (0.0003184 ns) AGREE | 0.236 ns / 0.236 ns (0.0004721 ns) AGREE | 0.1123 ns / 0.1123 ns (0.0002246 ns) AGREE |
| back_to_back_errors | 0 decisions / 0 decisions (0 decisions) AGREE | 0 decisions / 0 decisions (0 decisions) AGREE | 0 decisions / 0 decisions (0 decisions) AGREE |

## Extracted figures

Made by `drsar bench comp4 --mc 30 --seed 11 --extracted` at commit 250bd3dd7f4a (netlist build/comp4/pex/comp4_pex.spice; its sha256 matches the file now).

| figure | tt | ss | ff | worst corner | limit | margin | verdict |
|---|---|---|---|---|---|---|---|
| energy | 145.1 fJ (FAIL) | 118.6 fJ | 173.9 fJ (FAIL) | ff: 173.9 fJ | <= 140 fJ | -33.94 fJ | FAIL (on unmet list) |
| offset_sigma | 17.08 mV | 17.43 mV | 16.76 mV | ss: 17.43 mV | <= 46.1 mV | 28.67 mV | PASS |
| t_decision | 0.6304 ns | 0.9419 ns | 0.4357 ns | ss: 0.9419 ns | <= 1 ns | 0.05807 ns | PASS |
| t_reset | 0.1939 ns | 0.2861 ns | 0.1374 ns | ss: 0.2861 ns | <= 0.3 ns | 0.0139 ns | PASS |
| back_to_back_errors | 0 decisions | 0 decisions | 0 decisions | tt: 0 decisions | <= 0 decisions | 0 decisions | PASS |
| noise | not measured (FAIL) | not measured (FAIL) | not measured (FAIL) | none | <= 2.6 mV | none | FAIL (on unmet list) |

- failed (noise at tt): extracted.corners.tt.noise is missing
- failed (noise at ss): extracted.corners.ss.noise is missing
- failed (noise at ff): extracted.corners.ff.noise is missing

Monte Carlo (extracted, mismatch models): offset before trim

| corner | n | seed | mean | sigma | 95 % CI of sigma | distinct offsets | sigma with no mismatch (at most) |
|---|---|---|---|---|---|---|---|
| tt | 30 | 11 | 0.1498 mV | 17.08 mV | 13.6 mV .. 22.96 mV | 30 | 0.004656 mV |
| ss | 30 | 11 | 0.08026 mV | 17.43 mV | 13.88 mV .. 23.44 mV | 30 | 0.004656 mV |
| ff | 30 | 11 | 0.2127 mV | 16.76 mV | 13.35 mV .. 22.53 mV | 30 | 0.004656 mV |

t_reset is the last of READY's fall, the outputs' fall and the regeneration nodes' return ([cells.comp4.reset]); the last part at each corner: tt ready, ss ready, ff ready.

Independent comparison (extracted; `drsar crosscheck comp4 --extracted`, a second bench that shares no measurement code with the first: see drsar.bench.crosscheck for what they share and how each tolerance is derived): PASS.

| figure | tt: bench 1 / independent (tolerance) | ss: bench 1 / independent (tolerance) | ff: bench 1 / independent (tolerance) |
|---|---|---|---|
| energy | 145.1 fJ / 145.1 fJ (0.1451 fJ) AGREE | 118.6 fJ / 118.6 fJ (0.1186 fJ) AGREE | 173.9 fJ / 174 fJ (0.174 fJ) AGREE |
| offset_sigma | 17.08 mV / 17.08 mV (0.1783 mV) AGREE | 17.43 mV / 17.43 mV (0.1548 mV) AGREE | 16.76 mV / 16.78 mV (0.1902 mV) AGREE |
| t_decision | 0.6304 ns / 0.6303 ns (0.0006303 ns) AGREE | 0.9419 ns / 0.9419 ns (0.0009419 ns) AGREE | 0.4357 ns / 0.4357 ns (0.0004357 ns) AGREE |
| t_reset | 0.1939 ns / 0.1939 ns (0.0003879 ns) AGREE | 0.2861 ns / 0.2861 ns (0.0005722 ns) AGREE | 0.1374 ns / 0.1373 ns (0.0002747 ns) AGREE |
| back_to_back_errors | 0 decisions / 0 decisions (0 decisions) AGREE | 0 decisions / 0 decisions (0 decisions) AGREE | 0 decisions / 0 decisions (0 decisions) AGREE |

## Reference rows

The reference's own values (drsar requirements, commands (drsar netlist); Nunes Section II-C, Table I). They belong to the reference's supply and full scale and gate nothing; they are printed beside the specification's limits.

| quantity | reference value | specification's limit |
|---|---|---|
| noise | 0.971 mV | <= 2.6 mV |
| energy | 60.7 fJ | <= 140 fJ |
| offset_sigma | 46.1 mV | <= 46.1 mV |

## Layout checks

- Magic DRC: PASS: 0 errors
- KLayout DRC: PASS: 0 errors
- LVS: PASS: circuits match uniquely, no property errors, pins match
- port order: PASS: VDD VSS CLK INP INN OUTP OUTN READY
- guard ring: PASS: 1 ring(s), 15 of 15 device diffusions enclosed, contacted on every side, on VSS
- extraction: PASS: the extracted netlist matches the reference in netgen, holds a plausible parasitic capacitance on every routed net, every nfet body on VSS
- report chain: PASS: GDS -> DRC, LVS, ring, extraction -> extracted netlist -> extracted bench: every sha256 matches
- area (bounding box of the top cell in the GDS): 0.000086 mm2 (7.900 um x 10.830 um); reported, not judged (the specification's area row is for the whole ADC)

## Not run or not judged here

- the extracted view is the C-only (coupling capacitance) extraction named in [signoff]; RC extraction is on the unmet list
- comp4's charge-sharing offset trim and its offset after 1000 trim cycles: no trim circuit yet; comp4's offset is judged before trim only (unmet list: comp4_trim)
- plots: none (`drsar views` is not built)
- everything else on `drsar unmet` (the one list of unmet rows) is not built or not measured

Inputs: build/comp4/drc/drc.json (read), build/comp4/lvs/lvs.json (read), build/comp4/guardring/guardring.json (read), build/comp4/bench/schematic.json (read), build/comp4/bench/extracted.json (read), build/comp4/bench/crosscheck_schematic.json (read), build/comp4/bench/crosscheck_extracted.json (read).
