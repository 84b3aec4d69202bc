kind = "cml"
[pins]
cml_in = ["A"]
cml_out = ["Z"]
[tail]
current_ua = -5
[swing]
min_diff_mv = 250
[delay]
max_ps = 60
