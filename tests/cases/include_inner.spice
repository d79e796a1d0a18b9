r2 b c 2k
