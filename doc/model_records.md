# Model records

Written by `make model-records` and `make model-crossings` (`tclsh tcl/records.tcl`), outside CI. Each corner or crossing first runs the model bench (benches/model.tcl), which takes the model's parameters from the unit, tunestr and bias there and compares the model's -3 dB frequency at code 16 with the transistor filter's (extracted bdota). The real-number model then runs at all 32 codes of both ranges, and `trim::pick` chooses the code nearest the target from the model's cutoffs, read 1.0 dB below the gain at 10 kHz. A record that failed says so.

| Corner or crossing | -3 dB error at code 16, 1 MHz / 500 kHz (%) | Cutoff at code 0 / 16 / 31, 1 MHz (% of target) | Pick, 1 MHz | Cutoff at code 0 / 16 / 31, 500 kHz (% of target) | Pick, 500 kHz |
|---|---|---|---|---|---|
| tt | -0.11 / -0.33 | -49.8 / -3.0 / 75.7 | code 17, +0.87 % | -53.5 / -3.8 / 85.7 | code 17, +0.57 % |
| ss_cold | +0.09 / -0.17 | -39.4 / 13.9 / 96.0 | code 13, +1.25 % | -39.9 / 20.6 / 125.2 | code 12, +1.63 % |
| ff_hot | -0.42 / -0.96 | -57.3 / -15.3 / 57.7 | code 20, +0.05 % | droop / -21.3 / 57.3 | code 21, -0.01 % (codes 8 to 31; the passband droops through -1.0 dB at codes 0, 1, 2, 3, 4, 5, 6, 7) |
| slow_cold_low | +0.09 / -0.17 | -39.4 / 14.0 / 96.0 | code 13, +1.22 % | -39.9 / 20.7 / 125.2 | code 12, +1.58 % |
| fast_hot_low | -0.42 / -1.12 | -58.9 / -17.1 / 55.6 | code 20, -1.84 % | droop / -24.8 / 53.4 | code 22, +1.30 % (codes 7 to 31; the passband droops through -1.0 dB at codes 0, 1, 2, 3, 4, 5, 6) |
| rlow_chigh_cold | -0.26 / -0.37 | -54.5 / -12.9 / 54.0 | code 20, +1.39 % | -57.0 / -10.5 / 69.5 | code 19, +1.95 % |
| rlow_chigh_hot | -0.46 / -0.65 | -68.5 / -37.0 / 16.7 | code 27, -0.93 % | droop / -42.3 / 16.5 | code 28, +1.82 % (codes 10 to 31; the passband droops through -1.0 dB at codes 0, 1, 2, 3, 4, 5, 6, 7, 8, 9) |
| rhigh_clow_cold | +0.67 / +0.07 | -18.7 / 54.6 / 176.1 | code 5, -0.72 % | -18.5 / 62.6 / 206.0 | code 5, +1.32 % |
| rhigh_clow_hot | +0.24 / -0.21 | -41.6 / 14.2 / 111.8 | code 13, +0.81 % | -46.3 / 10.5 / 116.7 | code 14, +1.25 % |
| slowest | -0.45 / -0.53 | -70.9 / -40.6 / 11.3 | code 28, -1.75 % | droop / -47.3 / 9.4 | code 29, -0.19 % (codes 9 to 31; the passband droops through -1.0 dB at codes 0, 1, 2, 3, 4, 5, 6, 7, 8) |
| fastest | +0.72 / +0.13 | -15.0 / 60.4 / 185.3 | code 4, -0.48 % | -13.4 / 70.5 / 218.1 | code 3, -1.55 % |
