rdeep c d 2k
