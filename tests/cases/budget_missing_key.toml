# budget inputs with [allocation] ktc_uv left out
[loop]
oversampling = 128
clock_hz = 5.12e6
full_scale_v = 0.5
vref_v = 1.0
vicm_v = 0.35
vocm_v = 0.45
temperature_c = 70
tone_bin = 13
samples = 65536

[allocation]
sampler_uv = 27.0
int1_opamp_uv = 30.0
