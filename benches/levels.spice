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
* CMS: the four units of a bank hold evenly spaced from t_reset to t_reset_last (reset level) and from
* t_signal to t_signal_last (signal level)
.param t_reset=1.6u t_reset_last=2.4u t_signal=4.5u t_signal_last=5.5u
.param t0_reset={(t_reset_last - t_reset)/3} t0_signal={(t_signal_last - t_signal)/3}
