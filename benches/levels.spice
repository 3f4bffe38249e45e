* pin levels shared by every bench
.param vrst=0.30
.param vtgh=1.0
.param vtgl=-0.4
.param vrsl=-0.05
.param vcm=0.50
.param ibias=2u
.param vtrl=0.55
.param vtrh=1.15
.param line=10u
