[stopband]
first_sample_ns = 29.52
freq_hz = [200e3, 1.25e6]
amplitude_v = [0.05]
node = "xdut"
