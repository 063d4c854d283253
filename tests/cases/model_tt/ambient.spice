* ambient photocurrent into in_m, written by python -m roapeak.model
.param i_ambient=0
