# Datasheet plots

Each script reads the output of one or more bench runs and writes one PNG of 800 by 500 px into doc/. The caption in the picture names the script and the run that you give with `--run`, so you must describe the run exactly (its command, corner and commit, or "uncommitted tree"). A script that cannot read its input, or finds it garbled, writes nothing and exits with status 1. Progress goes to standard error.

| Script | Picture | Input |
|---|---|---|
| tuning.py | tuning_curves.png | params.txt of a model bench run, one a corner |
| lock.py | lock_transient.png | a loop bench run folder, and a cold-start trace of the model |
| phase_noise.py | phase_noise.png | jitter_sources.csv of a jitter bench run at one corner |

The pump layout picture (cpump_layout.png) is made by `make layout-png`. `make plots RUNS=DIR RUN="DESCRIPTION"` runs the three scripts below on the run folders model_tt, model_ss_hot, model_ff_cold, loop_tt and jitter_ss_hot in DIR (JITTER_CORNER picks another jitter folder).

## Tuning curves

Run the model bench at each corner, one after the other, and give the three run folders:

```
signoff sim signoff/txpll.toml model --corner tt --at temp=27 -j 1 --out RUNS/model_tt
signoff sim signoff/txpll.toml model --corner ss_hot --at temp=125 -j 1 --out RUNS/model_ss_hot
signoff sim signoff/txpll.toml model --corner ff_cold --at temp=-40 -j 1 --out RUNS/model_ff_cold
python3 doc/plots/tuning.py RUNS/model_tt RUNS/model_ss_hot RUNS/model_ff_cold --run "DESCRIPTION"
```

Each bench takes about 7 minutes of CPU. A folder must hold exactly one params.txt, or you can give the file itself. The corner, temperature and supply in each panel's title come from the file.

## Lock transient

The right half reads settle_phase.txt (the settling run), model_settling_run.log (the model's step) and loop_params.txt from the run folder of the loop bench, and the whole transistor run, loop_phase.txt, where the bench ran one (tt), or else its ten cycles of the whole transistor top, ten_phase.txt. The left half reads the trace that `txpll_model coldstart` writes when TXPLL_COLDSTART_TRACE names a file, and draws the ratio code given with `--ratio` (4, N = 24, by default):

```
signoff sim signoff/txpll.toml loop --corner tt -j 1 --out RUNS/loop_tt
TXPLL_COLDSTART_TRACE=RUNS/coldstart_tt.csv build/model/txpll_model coldstart PARAMS 4
python3 doc/plots/lock.py RUNS/loop_tt --trace RUNS/coldstart_tt.csv --run "DESCRIPTION"
```

PARAMS is the params.txt of the model bench run at the same corner. The loop bench takes about 13 minutes of CPU.

## Phase noise

```
signoff sim signoff/txpll.toml jitter --corner tt -j 1 --out RUNS/jitter_tt
python3 doc/plots/phase_noise.py RUNS/jitter_tt --run "DESCRIPTION"
```

Give the folder of the worst corner. The file has offset_hz as its first column, one column of phase noise in dBc/Hz a source, and total, and its offsets must cover 100 kHz to 25 MHz.

## Tests

The readers are in common.py. Their tests run with `python3 -m unittest tests/test_plots.py`, on the small inputs in tests/cases/plots/.
