* Includes a file that is not there
.param scale_cj = 1
.include models_nowhere.spice
