* bench parameters of bias, written by eleva
.param vload = 0.4
