# Batch runner speed

`wood size` scores a batch of trials with as few ngspice processes as it can (README, Batch runner). A nominal point runs every trial of the batch in one process, moving from trial to trial with `alterparam` and one `reset`. The 30 mismatch samples of one trial at one bench, corner and temperature share one process on the trial's netlist written with numbers, with `setseed` before each `reset`. A trial whose nominal rows miss their limits by more than the screening bands runs no samples at all (README, Screening).

`bench/batch_speed.py` measures what that saves. It scores the same trials at the same 395 SKY130 points three ways in one run: with the batch runner and every sample run, with the batch runner and screening on, and with one ngspice process for each trial at each point. The single runs take the parametric netlist with the trial's values at a nominal point and the netlist written with numbers at a sample, as signoff does. Each single process prints ngspice's own analysis time, and their sum is the limit that no runner can beat, since every runner must run the analyses. Core-seconds are the user and system time of the ngspice processes. The bench also compares every figure of the batch runner with the single runs, and the nominal figures of the screened run with the full one.

You can run it with:

```
python3 bench/batch_speed.py --kit sky130 --trials 8 --jobs 8 --folder runs/batch_speed
```

## Result

Commit 17c2d74, 8 trials (the committed sizing and seven neighbours with the same piece counts, seed 3), 8 processes at a time on the 8-core machine:

| Runner | Core-s | Wall s | Trials per core-s | Ratio to one process a simulation |
|---|---|---|---|---|
| batch runner, every sample run | 269.0 | 35.8 | 0.0297 | 5.13 |
| batch runner with screening (8 of 8 trials screened) | 167.1 | 22.2 | 0.0479 | 8.26 |
| one process a simulation | 1380.0 | 175.1 | 0.0058 | 1.00 |
| analyses alone, by ngspice's count (limit) | 26.3 | | 0.3045 | 52.52 |

All 4960 figures of the full batch run equal those of the single runs, the 2800 nominal figures of the screened run equal those of the full run, and no run had a problem. The committed SKY130 sizing misses its rows far at the ss corners, so all 8 trials were screened (on noise at ss). A run of the same command on 2 cores (`taskset -c 0,1`, `--jobs 2`, commit 4f60c77) gave 4.35 and 7.46, but its single runs had failed on the gmrf deck, so its baseline was low. It is not used here.

At commit d0b8498 the runner of that day scored 2.30 times the trials per core-second of one process a simulation. Two changes made up the difference. The cmrr deck swaps its drives with `alter` on one load, so a cmrr point costs one reset instead of two. The samples share processes: a batch of 8 trials had 270 sample processes, one for each sample point and each carrying every trial with two resets, and now has 9 for each trial that is not screened, each carrying 30 samples with one reset each. The analyses themselves take under 2 % of the single runs' time, so the rest is model loading and `reset`, which expands the binned device subcircuits again.

## Sizing runs

`python3 -m wood size --kit sg13g2 --engine optuna --trials 200 --seed 7 --jobs 6`, run on cores 2 to 7 (`taskset -c 2-7`) of a clean clone while other work ran on cores 0 and 1:

| Commit | Wall time | Screened trials | Feasible trials | Trial that falls least short |
|---|---|---|---|---|
| 167165c, before | 39 min 15 s | none (no screening) | 0 of 200 | 136, 2372.2 um2, short by 0.123 (bw, cmrr, cmrr_mismatch) |
| c9dcb8f, after | 20 min 4 s | 110 of 200 | 0 of 200 | 179, 2021.2 um2, short by 0.093 (bw, cmrr, cmrr_mismatch) |

The two runs asked the same first 56 trials, and their 20650 common figures are equal. From trial 57 on the proposals differ, because the engine saw other margins: a screened trial's mismatch rows carry stand-ins (the lesser of its nominal cmrr margin and the margin of the row that screened it) instead of measured figures. The best trial is therefore not the same. Neither run found a feasible sizing, which the sizing-quality issue takes up.

The bench is not a timed test and does not gate CI.
