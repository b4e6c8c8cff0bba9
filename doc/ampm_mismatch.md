# AM-PM under mismatch

The ampm bench (16 codes, 6 carrier periods each) at ss_cold, once without mismatch and over 5 fixed-seed mismatch samples, on the extracted core. CI runs the same deck with the first 3 of these samples (row ampm_mismatch), and this record adds the others.

Run by `make mismatch` (signoff sim benches/mismatch.toml ampm_full --corner ss_cold -j 2 --out build/mismatch) on commit 7a9c509, 2026-12-21 12:32 UTC in 7.9 minutes. signoff exited with 1, and 2 of 5 samples failed a limit or gave no figure.

| Run | AM-PM spread (deg) | Plate duty error (points) | pout at code 255 (dBm) | Result |
|---|---|---|---|---|
| ss_cold | 3.518 | 0.935 | 10.681 | met |
| sample 1 | 3.688 | 2.514 | 10.651 | fails: Plate duty error |
| sample 2 | 3.230 | 0.903 | 10.681 | met |
| sample 3 | 3.829 | 1.826 | 10.668 | met |
| sample 4 | 3.329 | 2.024 | 10.660 | fails: Plate duty error |
| sample 5 | 4.725 | 1.846 | 10.674 | met |

Limits: AM-PM spread at most 6 degrees, plate duty within 2 points of 50%, pout at least 10 dBm.
