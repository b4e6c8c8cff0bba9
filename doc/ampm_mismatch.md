# AM-PM under mismatch

The full ampm bench (16 codes, 12 carrier periods each) at ss_cold, once without mismatch and over 5 fixed-seed mismatch samples, on the extracted core. CI holds the same question on a shorter deck with 3 samples (row ampm_mismatch), and this record checks it on the full deck.

Run by `make mismatch` (signoff sim benches/mismatch.toml ampm_full --corner ss_cold -j 2 --out build/mismatch) on commit cf22cf1, 2026-12-21 01:53 UTC in 17.7 minutes. signoff exited with 1, and 3 of 5 samples failed a limit or gave no figure.

| Run | AM-PM spread (deg) | Plate duty error (points) | pout at code 255 (dBm) | Result |
|---|---|---|---|---|
| ss_cold | 4.006 | 0.871 | 10.688 | met |
| sample 1 | 3.848 | 0.394 | 10.689 | met |
| sample 2 | 5.114 | 1.251 | 10.678 | met |
| sample 3 | 3.846 | 2.441 | 10.676 | fails: Plate duty error |
| sample 4 | 4.223 | 3.587 | 10.648 | fails: Plate duty error |
| sample 5 | 4.106 | 2.427 | 10.677 | fails: Plate duty error |

Limits: AM-PM spread at most 6 degrees, plate duty within 2 points of 50%, pout at least 10 dBm.
