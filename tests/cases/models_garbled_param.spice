* A .param line without an equals sign
.param scale_cj = 1
.param wide 3
