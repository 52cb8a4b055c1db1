* CODE REGISTER BIT
* Static master-slave flip-flop with an asynchronous clear on rst_n. The clear acts through a NAND
* in the master's forward path and one in the slave's feedback, so q is 0 at either clock level.
.subckt pi_dff d ckc ckcb rst_n q qb vdd vss

* MASTER, OPEN WHILE CK_CODE IS LOW
xm1n d ckcb m vss sg13_lv_nmos w=0.3u l=0.13u
xm1p d ckc m vdd sg13_lv_pmos w=0.3u l=0.13u
xm2a mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2b mb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2c mb m mx vss sg13_lv_nmos w=0.6u l=0.13u
xm2d mx rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xm3n mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm3p mf mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm4n mf ckc m vss sg13_lv_nmos w=0.3u l=0.13u
xm4p mf ckcb m vdd sg13_lv_pmos w=0.3u l=0.13u

* SLAVE, OPEN WHILE CK_CODE IS HIGH
xs1n mb ckc s vss sg13_lv_nmos w=0.3u l=0.13u
xs1p mb ckcb s vdd sg13_lv_pmos w=0.3u l=0.13u
xs2n q s vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2p q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3a sf q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3b sf rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3c sf q sx vss sg13_lv_nmos w=0.6u l=0.13u
xs3d sx rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xs4n sf ckcb s vss sg13_lv_nmos w=0.3u l=0.13u
xs4p sf ckc s vdd sg13_lv_pmos w=0.3u l=0.13u
xs5n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xs5p qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pi_dff

* STEERING GATE DRIVER
* Cross-coupled NAND gates, so the output that rises switches first and the other falls only
* after it. Both switches of a pair then conduct while they change over. With a gap, the
* cell's drain node collapsed and kicked the interpolator output.
.subckt pi_mbb a ab y yb vdd vss
xya y ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xyb y yb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xyc y ab ym vss sg13_lv_nmos w=0.6u l=0.13u
xyd ym yb vss vss sg13_lv_nmos w=0.6u l=0.13u
xza yb a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xzb yb y vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xzc yb a zm vss sg13_lv_nmos w=0.6u l=0.13u
xzd zm y vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends pi_mbb

* SLEW-LIMITED INPUT BUFFER WITH SIGN
.subckt pi_buf inp inn sign signb outp outn ibias vdd vss
xm1 outn inp ta vss sg13_lv_nmos w=6u l=0.13u ng=2
xm2 outp inn ta vss sg13_lv_nmos w=6u l=0.13u ng=2
xm3 outp inp tb vss sg13_lv_nmos w=6u l=0.13u ng=2
xm4 outn inn tb vss sg13_lv_nmos w=6u l=0.13u ng=2
xs1 ta signb tail vss sg13_lv_nmos w=4u l=0.13u
xs2 tb sign tail vss sg13_lv_nmos w=4u l=0.13u
xt tail ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2      ; 250 uA
xr1 vdd outp vss rsil w=0.5u l=70u                        ; 1 kohm
xr2 vdd outn vss rsil w=0.5u l=70u
xc1 outp outn cap_cmim w=8u l=8u                          ; sets the edge with the core gates
.ends pi_buf

.subckt pi ip in qp qn code5 code4 code3 code2 code1 code0 ck_code rst_n outp outn ibias vdd vss

* BIAS
xcb ibias vss cap_cmim w=10u l=20u

* CODE REGISTERS
* The long-gate inverter delays the rising edge of the registers' clock by about 0.4 ns
* at tt (0.55 ns at slow, 0.3 ns at fast). A code step then lands after the interpolator's
* falling crossing and before its rising one, so it does not move clk_db against clk_d.
xck1n ckin ck_code vss vss sg13_lv_nmos w=0.5u l=0.13u
xck1p ckin ck_code vdd vdd sg13_lv_pmos w=1u l=0.13u
xckdn ckdl ckin vss vss sg13_lv_nmos w=0.3u l=1u          ; delay
xckdp ckdl ckin vdd vdd sg13_lv_pmos w=0.6u l=1u
xckbn ckcb ckdl vss vss sg13_lv_nmos w=0.5u l=0.13u
xckbp ckcb ckdl vdd vdd sg13_lv_pmos w=1u l=0.13u
xck2n ckc ckcb vss vss sg13_lv_nmos w=1u l=0.13u
xck2p ckc ckcb vdd vdd sg13_lv_pmos w=2u l=0.13u
xr0 code0 ckc ckcb rst_n g0 g0b vdd vss pi_dff
xr1 code1 ckc ckcb rst_n g1 g1b vdd vss pi_dff
xr2 code2 ckc ckcb rst_n g2 g2b vdd vss pi_dff
xr3 code3 ckc ckcb rst_n g3 g3b vdd vss pi_dff
xr4 code4 ckc ckcb rst_n g4 g4b vdd vss pi_dff
xr5 code5 ckc ckcb rst_n g5 g5b vdd vss pi_dff

* THERMOMETER OF THE LOW GRAY BITS
* b(m) is high when the value of the Gray code g2 g1 g0 exceeds m. Each line is one gate of the
* register outputs, so a Gray step changes exactly one line and never glitches the others.
xb0a nb0 g2 x0a vdd sg13_lv_pmos w=0.6u l=0.13u
xb0b x0a g1 x0b vdd sg13_lv_pmos w=0.6u l=0.13u
xb0c x0b g0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb0d nb0 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb0e nb0 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb0f nb0 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u

xb1a nb1 g2 x1a vdd sg13_lv_pmos w=0.6u l=0.13u
xb1b x1a g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb1c nb1 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1d nb1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u

xb2a nb2 g2 x2a vdd sg13_lv_pmos w=0.6u l=0.13u           ; not (g2 or (g1 and not g0))
xb2b x2a g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb2c x2a g0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb2d nb2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2e nb2 g1 x2b vss sg13_lv_nmos w=0.3u l=0.13u
xb2f x2b g0b vss vss sg13_lv_nmos w=0.3u l=0.13u

xb4a nb4 g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; not (g2 and (g0 or not g1))
xb4b nb4 g1b x4a vdd sg13_lv_pmos w=0.6u l=0.13u
xb4c x4a g0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb4d nb4 g2 x4b vss sg13_lv_nmos w=0.3u l=0.13u
xb4e x4b g1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4f x4b g0 vss vss sg13_lv_nmos w=0.3u l=0.13u

xb5a nb5 g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb5b nb5 g1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb5c nb5 g2 x5a vss sg13_lv_nmos w=0.3u l=0.13u
xb5d x5a g1b vss vss sg13_lv_nmos w=0.3u l=0.13u

xb6a nb6 g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb6b nb6 g1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb6c nb6 g0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb6d nb6 g2 x6a vss sg13_lv_nmos w=0.3u l=0.13u
xb6e x6a g1b x6b vss sg13_lv_nmos w=0.3u l=0.13u
xb6f x6b g0b vss vss sg13_lv_nmos w=0.3u l=0.13u

xi0n b0 nb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi0p b0 nb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n b1 nb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p b1 nb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n b2 nb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p b2 nb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n b4 nb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p b4 nb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi5n b5 nb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi5p b5 nb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi6n b6 nb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi6p b6 nb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* STEERING DRIVERS
* Every complementary pair that steers current passes through one, the buffer signs included.
xm0 b0 nb0 sb0 snb0 vdd vss pi_mbb
xm1 b1 nb1 sb1 snb1 vdd vss pi_mbb
xm2 b2 nb2 sb2 snb2 vdd vss pi_mbb
xm4 b4 nb4 sb4 snb4 vdd vss pi_mbb
xm5 b5 nb5 sb5 snb5 vdd vss pi_mbb
xm6 b6 nb6 sb6 snb6 vdd vss pi_mbb
xmg2 g2 g2b sg2 sg2b vdd vss pi_mbb
xmg3 g3 g3b sg3 sg3b vdd vss pi_mbb
xmg4 g4 g4b sg4 sg4b vdd vss pi_mbb
xmg5 g5 g5b sg5 sg5b vdd vss pi_mbb

* INPUT BUFFERS
* The sign of each axis is set in its buffer. g4 flips only when the I axis carries cell 15 alone,
* and g5 only when the Q axis does, so a sign change moves no more than that one cell.
xbi ip in sg4 sg4b ei_p ei_n ibias vdd vss pi_buf
xbq qp qn sg5 sg5b eq_p eq_n ibias vdd vss pi_buf

* INTERPOLATOR CORE
xe1 outn ei_p axe vss sg13_lv_nmos w=24u l=0.13u ng=6
xe2 outp ei_n axe vss sg13_lv_nmos w=24u l=0.13u ng=6
xo1 outn eq_p axo vss sg13_lv_nmos w=24u l=0.13u ng=6
xo2 outp eq_n axo vss sg13_lv_nmos w=24u l=0.13u ng=6
xrl1 vdd outp vss rsil w=2u l=56u                         ; 200 ohm
xrl2 vdd outn vss rsil w=2u l=56u
cwp outp vss 10f                                          ; wire estimate
cwn outn vss 10f                                          ; wire estimate

* UNIT CURRENT SOURCES
xu0 c0 ibias vss vss sg13_lv_nmos w=4u l=0.5u             ; 100 uA each
xu1 c1 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu2 c2 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu3 c3 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu4 c4 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu5 c5 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu6 c6 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu7 n3 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu8 c8 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu9 c9 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu10 c10 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu11 c11 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu12 c12 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu13 c13 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu14 c14 ibias vss vss sg13_lv_nmos w=4u l=0.5u
xu15 c15 ibias vss vss sg13_lv_nmos w=4u l=0.5u

* CELL STEERING
* Cells 0 to 6 take the Q axis when b(m) is high, cells 14 down to 8 take the I axis when
* b(14-m) is high, and all others wait on n3, which follows g3.
xs0a axo sb0 c0 vss sg13_lv_nmos w=4u l=0.13u
xs0b n3 snb0 c0 vss sg13_lv_nmos w=4u l=0.13u
xs1a axo sb1 c1 vss sg13_lv_nmos w=4u l=0.13u
xs1b n3 snb1 c1 vss sg13_lv_nmos w=4u l=0.13u
xs2a axo sb2 c2 vss sg13_lv_nmos w=4u l=0.13u
xs2b n3 snb2 c2 vss sg13_lv_nmos w=4u l=0.13u
xs3a axo sg2 c3 vss sg13_lv_nmos w=4u l=0.13u
xs3b n3 sg2b c3 vss sg13_lv_nmos w=4u l=0.13u
xs4a axo sb4 c4 vss sg13_lv_nmos w=4u l=0.13u
xs4b n3 snb4 c4 vss sg13_lv_nmos w=4u l=0.13u
xs5a axo sb5 c5 vss sg13_lv_nmos w=4u l=0.13u
xs5b n3 snb5 c5 vss sg13_lv_nmos w=4u l=0.13u
xs6a axo sb6 c6 vss sg13_lv_nmos w=4u l=0.13u
xs6b n3 snb6 c6 vss sg13_lv_nmos w=4u l=0.13u
xs8a axe sb6 c8 vss sg13_lv_nmos w=4u l=0.13u
xs8b n3 snb6 c8 vss sg13_lv_nmos w=4u l=0.13u
xs9a axe sb5 c9 vss sg13_lv_nmos w=4u l=0.13u
xs9b n3 snb5 c9 vss sg13_lv_nmos w=4u l=0.13u
xs10a axe sb4 c10 vss sg13_lv_nmos w=4u l=0.13u
xs10b n3 snb4 c10 vss sg13_lv_nmos w=4u l=0.13u
xs11a axe sg2 c11 vss sg13_lv_nmos w=4u l=0.13u
xs11b n3 sg2b c11 vss sg13_lv_nmos w=4u l=0.13u
xs12a axe sb2 c12 vss sg13_lv_nmos w=4u l=0.13u
xs12b n3 snb2 c12 vss sg13_lv_nmos w=4u l=0.13u
xs13a axe sb1 c13 vss sg13_lv_nmos w=4u l=0.13u
xs13b n3 snb1 c13 vss sg13_lv_nmos w=4u l=0.13u
xs14a axe sb0 c14 vss sg13_lv_nmos w=4u l=0.13u
xs14b n3 snb0 c14 vss sg13_lv_nmos w=4u l=0.13u
xn3a axo sg3 n3 vss sg13_lv_nmos w=32u l=0.13u ng=8      ; up to 15 cells
xn3b axe sg3b n3 vss sg13_lv_nmos w=32u l=0.13u ng=8

* CELL 15 ON G5 XOR G4
xs15a x1 sg5 c15 vss sg13_lv_nmos w=4u l=0.13u
xs15b x0 sg5b c15 vss sg13_lv_nmos w=4u l=0.13u
xs15c axe sg4 x1 vss sg13_lv_nmos w=4u l=0.13u
xs15d axo sg4b x1 vss sg13_lv_nmos w=4u l=0.13u
xs15e axo sg4 x0 vss sg13_lv_nmos w=4u l=0.13u
xs15f axe sg4b x0 vss sg13_lv_nmos w=4u l=0.13u
.ends pi
