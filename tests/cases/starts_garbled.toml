[tone]
first_sample_ns = 29.52
freq_hz = [200e3
amplitude_v = [0.4]
