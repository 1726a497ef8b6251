# Model records

Written by `make model-records` and `make model-crossings` (`tclsh tcl/records.tcl`), outside CI. Each corner or crossing first runs the model bench (benches/model.tcl), which takes the model's parameters from the unit, tunestr and bias there and compares the model's -3 dB frequency at code 16 with the transistor filter's (extracted bdota). The real-number model then runs at all 32 codes of both ranges, and `trim::pick` chooses the code nearest the target from the model's cutoffs, read 1.0 dB below the gain at 10 kHz. A record that failed says so.

| Corner or crossing | -3 dB error at code 16, 1 MHz / 500 kHz (%) | Cutoff at code 0 / 16 / 31, 1 MHz (% of target) | Pick, 1 MHz | Cutoff at code 0 / 16 / 31, 500 kHz (% of target) | Pick, 500 kHz |
|---|---|---|---|---|---|
| tt | -0.11 / -0.33 | -49.8 / -3.0 / 75.7 | code 17, +0.87 % | -53.5 / -3.8 / 85.7 | code 17, +0.57 % |
| ss_cold | +0.09 / -0.17 | -39.4 / 13.9 / 96.0 | code 13, +1.25 % | -39.9 / 20.6 / 125.2 | code 12, +1.63 % |
| ff_hot | -0.42 / -0.96 | -57.3 / -15.3 / 57.7 | code 20, +0.05 % | droop / -21.3 / 57.3 | code 21, -0.01 % (codes 8 to 31; the passband droops through -1.0 dB at codes 0, 1, 2, 3, 4, 5, 6, 7) |
| slow_cold_low | not run | | | | |
| fast_hot_low | not run | | | | |
| rlow_chigh_cold | not run | | | | |
| rlow_chigh_hot | not run | | | | |
| rhigh_clow_cold | not run | | | | |
| rhigh_clow_hot | not run | | | | |
| slowest | not run | | | | |
| fastest | not run | | | | |
