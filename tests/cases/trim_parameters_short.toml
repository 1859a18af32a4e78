a_in = 0.00152106
a_fb = 0.00153757
beta = 0.990423
c_uv = 0.351
threshold_code_15_mv = 21.85
threshold_code_minus_15_mv = -21.98
