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

* mode: 0 reads through CDS, 1 through CMS
.param cms=0
* CMS: unit k of a bank holds at t_reset + (k - 1) t0 (reset level) and t_signal + (k - 1) t0 (signal level)
.param t_reset=1.625u t_signal=4.5u t0=0.25u
