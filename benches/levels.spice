* pin levels shared by every bench
.param vrst=0.31
.param vcm=0.50
.param vtrl=0.55
.param vtrh=1.15
.param line=10u
