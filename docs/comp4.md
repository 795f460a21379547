# comp4: datasheet

Written by `drsar signoff comp4` at commit e5c226254016 from the files under build/comp4/ (listed below). The figures were made by the commands named with each view. Limits are the specification's (spec/drsar.toml, [cells.comp4.limits]); a limit is never revised.

Function: OUTP high when INP > INN; READY rises when a decision is out (CLK high), falls on reset (CLK low). Ports, in order: VDD VSS CLK INP INN OUTP OUTN READY.

Corners (spec [corners], judged in every view of [signoff]): tt (tt models, 27 C, 1.8 V); ss (ss models, 85 C, 1.62 V); ff (ff models, -40 C, 1.98 V).
Bench conditions (spec [cells.comp4.conditions]): vcm 0.9 V, cload 5 fF, fclk 250 MHz, duty 50 %, tedge 30 ps, vin_decision 1 mV and -1 mV.

## Verdict

| term | verdict | detail |
|---|---|---|
| schematic figures | FAIL | schematic.corners.tt.noise is missing (tt); schematic.corners.ss.noise is missing (ss); schematic.corners.ff.noise is missing (ff) |
| extracted figures | FAIL | extracted.corners.tt.noise is missing (tt); extracted.corners.ss.noise is missing (ss); extracted.corners.ff.noise is missing (ff) |
| Magic DRC | PASS | 0 errors |
| KLayout DRC | PASS | 0 errors |
| LVS | PASS | circuits match uniquely, no property errors, pins match |
| port order | PASS | VDD VSS CLK INP INN OUTP OUTN READY |
| guard ring | PASS | 1 ring(s), 15 of 15 devices enclosed |

Misses on the unmet list (`drsar unmet`): schematic noise, extracted noise.

## Schematic figures

Made by `drsar bench comp4 --mc 30 --seed 11` at commit e5c226254016 (netlist build/comp4/netlist/comp4.spice; its sha256 matches the file now).

| figure | tt | ss | ff | worst corner | limit | margin | verdict |
|---|---|---|---|---|---|---|---|
| energy | 81.8 fJ | 66.68 fJ | 98.02 fJ | ff: 98.02 fJ | <= 140 fJ | 41.98 fJ | PASS |
| offset_sigma | 20.73 mV | 21.02 mV | 20.43 mV | ss: 21.02 mV | <= 46.1 mV | 25.08 mV | PASS |
| t_decision | 0.4512 ns | 0.6711 ns | 0.3132 ns | ss: 0.6711 ns | <= 1 ns | 0.3289 ns | PASS |
| t_reset | 0.08533 ns | 0.1309 ns | 0.05747 ns | ss: 0.1309 ns | <= 0.3 ns | 0.1691 ns | PASS |
| noise | not measured (FAIL) | not measured (FAIL) | not measured (FAIL) | none | <= 2.6 mV | none | FAIL (on unmet list) |

- failed (noise at tt): schematic.corners.tt.noise is missing
- failed (noise at ss): schematic.corners.ss.noise is missing
- failed (noise at ff): schematic.corners.ff.noise is missing

Monte Carlo (schematic, mismatch models): offset before trim

| corner | n | seed | mean | sigma | 95 % CI of sigma |
|---|---|---|---|---|---|
| tt | 30 | 11 | -0.07416 mV | 20.73 mV | 16.51 mV .. 27.86 mV |
| ss | 30 | 11 | -0.05035 mV | 21.02 mV | 16.74 mV .. 28.26 mV |
| ff | 30 | 11 | -0.09674 mV | 20.43 mV | 16.27 mV .. 27.46 mV |

## Extracted figures

Made by `drsar bench comp4 --mc 30 --seed 11 --extracted` at commit e5c226254016 (netlist build/comp4/pex/comp4_pex.spice; its sha256 matches the file now).

| figure | tt | ss | ff | worst corner | limit | margin | verdict |
|---|---|---|---|---|---|---|---|
| energy | 111.3 fJ | 89.55 fJ | 135.4 fJ | ff: 135.4 fJ | <= 140 fJ | 4.569 fJ | PASS |
| offset_sigma | 25.18 mV | 25.61 mV | 24.78 mV | ss: 25.61 mV | <= 46.1 mV | 20.49 mV | PASS |
| t_decision | 0.6302 ns | 0.9459 ns | 0.4382 ns | ss: 0.9459 ns | <= 1 ns | 0.05414 ns | PASS |
| t_reset | 0.09987 ns | 0.1512 ns | 0.0683 ns | ss: 0.1512 ns | <= 0.3 ns | 0.1488 ns | PASS |
| noise | not measured (FAIL) | not measured (FAIL) | not measured (FAIL) | none | <= 2.6 mV | none | FAIL (on unmet list) |

- failed (noise at tt): extracted.corners.tt.noise is missing
- failed (noise at ss): extracted.corners.ss.noise is missing
- failed (noise at ff): extracted.corners.ff.noise is missing

Monte Carlo (extracted, mismatch models): offset before trim

| corner | n | seed | mean | sigma | 95 % CI of sigma |
|---|---|---|---|---|---|
| tt | 30 | 11 | -0.3134 mV | 25.18 mV | 20.06 mV .. 33.86 mV |
| ss | 30 | 11 | -0.3549 mV | 25.61 mV | 20.4 mV .. 34.43 mV |
| ff | 30 | 11 | -0.2835 mV | 24.78 mV | 19.74 mV .. 33.32 mV |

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
- guard ring: PASS: 1 ring(s), 15 of 15 devices enclosed
- area (bounding box of the top cell in the GDS): 0.000073 mm2 (7.470 um x 9.735 um); reported, not judged (the specification's area row is for the whole ADC)

## Not run or not judged here

- the extracted view is the C-only (coupling capacitance) extraction named in [signoff]; RC extraction is on the unmet list
- comp4's charge-sharing offset trim and its offset after 1000 trim cycles: no trim circuit yet: it comes with the next comparator issue; comp4's offset is judged before trim only (unmet list: comp4_trim)
- plots: none (`drsar views` is not built)
- everything else on `drsar unmet` (the one list of unmet rows) is not built or not measured

Inputs: build/comp4/drc/drc.json (read), build/comp4/lvs/lvs.json (read), build/comp4/guardring/guardring.json (read), build/comp4/bench/schematic.json (read), build/comp4/bench/extracted.json (read).
