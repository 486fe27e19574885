io_ratio = [0.770, 1.403]
iq_ratio = [0.887, 1.913]
