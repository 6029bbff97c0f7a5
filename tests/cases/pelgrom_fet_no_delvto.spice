* written for tests/test_pelgrom.py: a pfet subcircuit without its delvto expression
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__pfet_01v8
