# Made-up run of wood size for tests/test_sizing_front.py

block = "twin_tia"
kit = "sg13g2"
engine = "optuna"
method = "tpe"
seed = 7
trials = 2
finished = true
