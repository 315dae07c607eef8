# cmrr bench run

`fs_m40_vcm_0.6.txt` is the run log (`run.log`, renamed because the repository ignores .log files) of one run of `benches/cmrr.sp` on the schematics, copied from the run folder `spec/cmrr/fs_m40_vcm_0.6` of

```
signoff sim signoff/haytail_ota.toml cmrr --schematic --corner fs_m40 --at vcm=0.6 --samples 0
```

The tests read its figures and take d ln(Gm)/dVCM from it as the post script does.
