[filter]
order = 5
ripple_db = 0.2 dB
