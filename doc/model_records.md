# Model records

Written by `make model-records` and `make model-crossings` (`tclsh tcl/records.tcl`), outside CI. Each corner or crossing first runs the model bench (benches/model.tcl), which takes the model's parameters from the unit, tunestr and bias there and compares the model's -3 dB frequency at code 16 with the transistor filter's (extracted bdota). The real-number model then runs at all 32 codes of both ranges, and `trim::pick` chooses the code nearest the target from the model's cutoffs, read 1.0 dB below the gain at 10 kHz. A record that failed says so.

| Corner or crossing | -3 dB error at code 16, 1 MHz / 500 kHz (%) | Cutoff at code 0 / 16 / 31, 1 MHz (% of target) | Pick, 1 MHz | Cutoff at code 0 / 16 / 31, 500 kHz (% of target) | Pick, 500 kHz |
|---|---|---|---|---|---|
| tt | -0.06 / -0.11 | -47.7 / -1.1 / 74.9 | code 16, -1.05 % | -48.3 / -1.0 / 80.2 | code 16, -0.99 % |
| ss_cold | -0.01 / -0.06 | -38.9 / 12.8 / 92.0 | code 13, +0.54 % | -37.9 / 16.6 / 107.4 | code 12, -0.27 % |
| ff_hot | -0.21 / -0.42 | -54.2 / -11.7 / 60.4 | code 19, -0.50 % | -57.9 / -14.1 / 59.4 | code 20, +1.61 % |
| slow_cold_low | -0.01 / -0.06 | -38.9 / 12.8 / 92.0 | code 13, +0.54 % | -37.9 / 16.6 / 107.4 | code 12, -0.27 % |
| fast_hot_low | -0.25 / -0.53 | -55.2 / -13.2 / 58.9 | code 19, -1.98 % | -60.3 / -16.1 / 56.8 | code 20, -0.54 % |
| rlow_chigh_cold | -0.15 / -0.12 | -53.4 / -13.2 / 49.8 | code 20, +0.45 % | -53.5 / -11.2 / 58.9 | code 19, -0.13 % |
| rlow_chigh_hot | -0.17 / -0.21 | -65.9 / -34.2 / 18.8 | code 27, +1.55 % | -68.9 / -35.8 / 19.1 | code 27, +1.32 % |
| rhigh_clow_cold | +0.21 / -0.03 | -18.2 / 51.9 / 163.1 | code 5, -0.82 % | -17.4 / 55.6 / 178.3 | code 5, +0.80 % |
| rhigh_clow_hot | +0.11 / -0.11 | -38.7 / 17.6 / 112.5 | code 12, -0.03 % | -40.0 / 15.4 / 113.2 | code 12, -1.81 % |
| slowest | -0.17 / -0.16 | -67.9 / -37.7 / 13.4 | code 28, +0.75 % | -72.1 / -39.6 / 13.1 | code 28, -0.01 % |
| fastest | +0.21 / -0.04 | -14.2 / 58.3 / 172.2 | code 4, -0.09 % | -13.0 / 62.9 / 189.6 | code 4, +1.84 % |
