* row drivers of the two rows, at the array's edge
.subckt rows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl

* TG swings from VTGL to VTGH, so the off gate holds a barrier against the well and no thin-oxide
* device in its driver spans VDD to VTGL. RST swings from VRSL, a little below ground, to VDD, so the
* off reset switch holds FD against VRST at 70 C. Both gates fall slowly, so their channel charge drains to
* the low-impedance side instead of splitting onto FD and back into the photodiode.
xdtg0 tg0 tg0_row vdd vss vtgh vtgl tgdrv
xdrst0 rst0 rst0_row vdd vss vrsl rowdrv
xdtg1 tg1 tg1_row vdd vss vtgh vtgl tgdrv
xdrst1 rst1 rst1_row vdd vss vrsl rowdrv
.ends rows
