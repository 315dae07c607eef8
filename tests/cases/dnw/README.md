# deep-N-well study case

`cells/` is a small hand-written stand-in for the committed cell netlists: an `ht_pair_n` of one finger a device and one dummy, an `haytail_ota` that instantiates it as `Xpn`, and one other cell. The tests rewrite it with `haytail.dnw` and break it to see each refusal. It is never simulated.
