* FLOCCO rewake bench: four wakes at 32 uA, from a long sleep and after bursts

.param rail = {vdd}
.param control = 32u
.include macro.inc

* Pin rule: pd rises only while clk is low. The sleep request is sampled by a kit flop on
* the falling edge of clk, and a wake request resets that flop, so pd falls at once.
* With sleep_on_rise = 1 the flop samples on the rising edge instead and raises pd in the
* high phase of clk, which breaks the rule.
.param sleep_on_rise = 0

* sleep requests
* Wake 1 starts from the operating point with vddl collapsed. Each burst runs long enough
* for the counter to reach its terminal count. The short sleep leaves vddl up, so only the
* reset can clear the count, and the long sleep lets vddl collapse again. The 100 ns sleep
* leaves vddl partly discharged by its clamp when pd falls.
vhold hold vss pwl(0 {vdd} 50n {vdd} 51n 0)
vshort short vss pwl(0 0 850n 0 851n {vdd} 950n {vdd} 951n 0)
vlong long vss pwl(0 0 1660n 0 1661n {vdd} 2660n {vdd} 2661n 0)
vmid mid vss pwl(0 0 3460n 0 3461n {vdd} 3640n {vdd} 3641n 0)

* The short sleeps must last 10 and 100 ns from the rise of pd, which waits for a clk edge,
* so their wake requests come from pd itself through RC delays of RC ln 2 to mid-rail.
* Ideal transmission lines with a max() on the pd input did the same, but ngspice stopped
* there with a time step too small during the long sleep.
epdcopy pdcopy vss pd vss 1
rlate pdcopy pdrc 10k
clate pdrc vss 1.4427p
rlatemid pdcopy pdrcmid 10k
clatemid pdrcmid vss 14.427p
blate pdlate vss v = {rail} / 2 * (1 + tanh((v(pdrc) - {rail} / 2) / 0.02))
blatemid pdlatemid vss v = {rail} / 2 * (1 + tanh((v(pdrcmid) - {rail} / 2) / 0.02))

brequest request vss v = v(short) * (1 - v(pdlate) / {rail}) + v(long)
+ + v(mid) * (1 - v(pdlatemid) / {rail})
bflopclk flopclk vss v = {sleep_on_rise} * ({rail} - v(clk)) + (1 - {sleep_on_rise}) * v(clk)
xsleep flopclk request request vss vss pdsup pdsup sleep sky130_fd_sc_hd__dfrtn_1
bpdin pdin vss v = v(sleep) + v(hold)

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n) v(xdut.vddl)
tran 0.25n 4.36u 0 0.25n
wrdata rewake.txt v(vdd) v(pd) v(xdut.ck) v(clk) v(xdut.rst_n) v(xdut.vddl)
.endc

.end
