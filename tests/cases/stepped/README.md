# Stepped points against separate runs

`loop_tt_27.csv` and `tailloop_tt_27.csv` were written by `make stepped-case`, which runs

```
signoff sim signoff/haytail_ota.toml BENCH --schematic --corner tt_27 --at vcm=0.6,0.65,...,1.2
```

for BENCH loop and tailloop and then `python -m haytail.stepped case`. Each row holds one figure
at one VCM: the value that the run at VCM 0.9 printed while it stepped through the 13 points
(`stepped`), and the row's own value of the separate run at that VCM (`separate`). The tailloop
rows carry the loop, N or P. The runs used the solver of the configuration at the time, SPARSE;
the configuration has used KLU since, which moves no printed figure of the tailloop bench.
