# Summing stage with two mirror candidates a side, for the fold's selection tests
#
# At its worst corner the 1-finger top with the 1-finger bottom leaves about 65 mV, below
# the 100 mV limit, and every other pair keeps it. Of those, the 4-finger top with the
# 1-finger bottom has the highest lower gate pole.

[bias]
vdd = 1.8
ib = 0.4e-6
i_half = 0.4e-6
vcasp = 0.55
vcasn = 0.75

[devices.top_cascode]
device = "pfet_01v8"
l = 0.5
fingers = 1

[devices.bottom_cascode]
device = "nfet_01v8"
l = 0.5
fingers = 1

[devices.nsink_cascode]
device = "nfet_01v8"
l = 0.5
fingers = 1

[devices.psink_cascode]
device = "pfet_01v8"
l = 0.5
fingers = 1

[match]
max_sigma = 0.03
min_headroom = 0.1

[search.top]
device = "pfet_01v8"
lengths = [0.5]
fingers = [1, 4]

[search.bottom]
device = "nfet_01v8"
lengths = [1.0]
fingers = [1, 8]

[search.nsink]
device = "nfet_01v8"
lengths = [2.0, 8.0]
fingers = [1, 3]

[search.psink]
device = "pfet_01v8"
lengths = [2.0, 8.0]
fingers = [1, 3]
