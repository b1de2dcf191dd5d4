# budget inputs cut off in the middle of a line
[loop]
oversampling = 128
clock_hz = 5.12e6
full_scale_v = 0.
vref_v =
