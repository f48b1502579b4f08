# Batch runner speed

`wood size` scores a batch of trials with one ngspice process for each point, and each process moves from trial to trial with `alterparam` and `reset` (README, Batch runner). `bench/batch_speed.py` measures what that saves. It scores the same trials at the same 395 SKY130 points twice: once with the batch runner, and once with one ngspice process for each trial at each point, running the same decks on a netlist whose `.param` values are the trial's own. Core-seconds are the user and system time of the ngspice processes.

You can run it with:

```
python3 bench/batch_speed.py --kit sky130 --trials 8 --jobs 8 --folder runs/batch_speed
```

## Result

Commit d0b8498, 8 trials (the start point and seven neighbours with the same piece counts, seed 3), 8 processes at a time on the 8-core machine:

| Runner | Processes | Core-s | Wall s | Trials per core-s |
|---|---|---|---|---|
| batch (`alterparam` and `reset`) | 395 | 683.0 | 87.6 | 0.0117 |
| one process a simulation | 3160 | 1570.0 | 198.3 | 0.0051 |

The batch runner scores 2.30 times as many trials per core-second. Every figure of both runs is the same number, and neither run had a problem.

A process loads the models in about 0.35 core-s and runs the benches of one trial at one point in about 0.15 core-s, so the ratio grows with the trials that share a netlist. The trials of a batch are grouped by their piece counts, and each group loads the models again, so a batch whose trials have different Rf and RL piece counts gains less. For scale, `python3 -m wood size --kit sky130 --engine ENGINE --trials 20 --seed 7` on a clean clone at commit f147598 (batches of 8, 8 processes) took these times, run twice each:

| Engine | First run (s) | Second run (s) |
|---|---|---|
| optuna (TPE) | 420 | 390 |
| pymoo | 491 | 480 |
| scipy | 454 | 434 |

The bench is not a timed test and does not gate CI.
