# cmrr bench runs

`fs_m40_vcm_0.6.txt` and `fs_m40_vcm_0.6_row.txt` are the run logs (`run.log`, renamed because the repository ignores .log files) of two runs of `benches/cmrr.sp` on the schematics, copied from the run folders `spec/cmrr/fs_m40_study_1.0_vcm_0.6` of

```
signoff sim signoff/haytail_ota.toml cmrr --schematic --corner fs_m40 --at vcm=0.6 --at study=1 --samples 0
```

and `spec/cmrr/fs_m40_vcm_0.6` of the same command without `--at study=1`, as the rows run it.

The tests read the figures of the first and take d ln(Gm)/dVCM from it as the post script does; the second prints `study = 0` and no slope inputs, and the post script adds nothing to it.
