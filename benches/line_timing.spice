* column phases of the line, in CDS or CMS mode, each through 500 ohm with 5 ns edges

* CMS: every unit of a bank tracks from its phase's start and holds in turn, and the banks are
* joined from after the last signal sample to just before the next line's reset phase, so no charge of
* the previous line is left when the first unit holds. In CDS mode the four units of a bank hold
* together, SHR 0.1 us before TG's rise and SHS 2.0 us after it, and the column ignores JOIN.
.param shr_fall1={cms ? t_reset : 2.4u}
.param shr_fall2={cms ? t_reset + t0_reset : 2.4u}
.param shr_fall3={cms ? t_reset + 2*t0_reset : 2.4u}
.param shr_fall4={cms ? t_reset + 3*t0_reset : 2.4u}
.param shs_fall1={cms ? t_signal : 4.5u}
.param shs_fall2={cms ? t_signal + t0_signal : 4.5u}
.param shs_fall3={cms ? t_signal + 2*t0_signal : 4.5u}
.param shs_fall4={cms ? t_signal + 3*t0_signal : 4.5u}
.param t_join={t_signal_last + 50n}
* INJ starts once the banks are joined
.param inj_rise={cms ? t_join + 120n : 4.6u}
* where the held CDS output is read before INJ moves it, and a second instant to show that it has
* settled: before it in CDS mode, where INJ follows 20 ns later, and after it in CMS mode, where the
* join's charge sharing has a tail of some 10 ns
.param t_held={cms ? t_join + 80n : 4.58u}
.param t_check={cms ? t_held + 25n : t_held - 40n}

* reset and auto-zero
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u {line})
Raz az_src az 500

* unit strobes
Vshr1 shr1_src 0 PULSE(0 {vdd} 1.5u 5n 5n {shr_fall1 - 1.505u} {line})
Rshr1 shr1_src shr1 500
Vshr2 shr2_src 0 PULSE(0 {vdd} 1.5u 5n 5n {shr_fall2 - 1.505u} {line})
Rshr2 shr2_src shr2 500
Vshr3 shr3_src 0 PULSE(0 {vdd} 1.5u 5n 5n {shr_fall3 - 1.505u} {line})
Rshr3 shr3_src shr3 500
Vshr4 shr4_src 0 PULSE(0 {vdd} 1.5u 5n 5n {shr_fall4 - 1.505u} {line})
Rshr4 shr4_src shr4 500
Vshs1 shs1_src 0 PULSE(0 {vdd} 2.45u 5n 5n {shs_fall1 - 2.455u} {line})
Rshs1 shs1_src shs1 500
Vshs2 shs2_src 0 PULSE(0 {vdd} 2.45u 5n 5n {shs_fall2 - 2.455u} {line})
Rshs2 shs2_src shs2 500
Vshs3 shs3_src 0 PULSE(0 {vdd} 2.45u 5n 5n {shs_fall3 - 2.455u} {line})
Rshs3 shs3_src shs3 500
Vshs4 shs4_src 0 PULSE(0 {vdd} 2.45u 5n 5n {shs_fall4 - 2.455u} {line})
Rshs4 shs4_src shs4 500

* mode and join
Vcms cms_src 0 {cms*vdd}
Rcms cms_src cms 500
Vjoin join_src 0 PULSE({vdd} 0 1.44u 5n 5n {t_join - 1.445u} {line})
Rjoin join_src join 500

* trim injection
Vinj inj_src 0 PULSE(0 {vdd} {inj_rise} 5n 5n {9.795u - inj_rise} {line})
Rinj inj_src inj 500
