* haavi-fabric behavioural blocks

* Each subcircuit has the ports of its leaf cell and the name of the cell with the suffix _beh.
* The ring parameters fit the schematic ring at tt in band 10 (3.44 to 4.15 GHz over the DAC,
* 2.35 GHz/V fine gain at vfine_ref = 0.50 V), with the band step of the ring bench's tuning estimate.

.param beh_f0 = 1.43e9
.param beh_band_step = 1.092
.param beh_dac_span = 0.207
.param beh_dac_full = 1.023e-3
.param beh_kfine = 2.35e9
.param beh_vfine_ref = 0.5
.param beh_tail = 1.5
.param beh_swing = 0.4
.param beh_m = 14
* the ring's filter on its DAC mirror gates, RDF with CDF and the gates
.param beh_dac_tau = 31e-9

.model beh_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model beh_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.model beh_cml_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

.subckt ring_beh band3 band2 band1 band0 vfine idac ibias outp outn vcml vdd vss
* band and dac current set the tail, vfine the fine control
vsense tail idac 0
etail tail vss vcml vss {beh_tail/2.5}
rbias ibias vss 10k
* the band is clamped, because source stepping takes vdd near zero before the band inputs
bband band vss v={min(15, max(0, (8*v(band3,vss) + 4*v(band2,vss) + 2*v(band1,vss) + v(band0,vss))/max(v(vdd,vss), 0.1)))}
bdac dac vss v={i(vsense)}
rdac dac dacf 1k
cdac dacf vss {beh_dac_tau/1k}
bfreq freq vss v={beh_f0*pow(beh_band_step, min(15, max(0, v(band))))*(1 + beh_dac_span*v(dacf)/beh_dac_full)
+ + beh_kfine*(v(vfine,vss) - beh_vfine_ref)}
rfreq freq vss 1meg
cfine vfine vss 20f

* phase integrator in cycles
bphase vss phase i={v(freq)*1e-9}
cphase phase vss 1e-9
rphase phase vss 1e15
* a start just past a rising edge keeps the first edge clear of the logic's reset
.ic v(phase)=0.05

bp outp vss v={v(vcml,vss) - beh_swing/2*(1 - tanh(4*sin(6.283185307*v(phase))))}
bn outn vss v={v(vcml,vss) - beh_swing/2*(1 + tanh(4*sin(6.283185307*v(phase))))}
.ends

.subckt dac_beh code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias iout vcml vdd vss
rbias ibias vss 10k
bcode value vss v={(512*v(code9,vss) + 256*v(code8,vss) + 128*v(code7,vss) + 64*v(code6,vss)
+ + 32*v(code5,vss) + 16*v(code4,vss) + 8*v(code3,vss) + 4*v(code2,vss) + 2*v(code1,vss)
+ + v(code0,vss))/v(vdd,vss)}
rvalue value vss 1meg
bout iout vss i={beh_dac_full/1023*v(value)}
.ends

.subckt divider_beh inp inn p2 p1 p0 s rst meas_en fb
+ meas_count11 meas_count10 meas_count9 meas_count8 meas_count7 meas_count6
+ meas_count5 meas_count4 meas_count3 meas_count2 meas_count1 meas_count0
+ ibias_div2 ibias_c2c vcml vdd vss
rbias1 ibias_div2 vss 10k
rbias2 ibias_c2c vss 10k
aclock [%vd(inp inn)] [clock] beh_cml_in
areset [rst] [reset] beh_logic_in
aenable reset run invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
* the count holds while rst is asserted, and the first fb edge comes M - 1 ring cycles after it
agate [clock run] gated gate
adivide gated fbd divide
.model divide d_fdiv div_factor={2*beh_m} high_cycles={beh_m} i_count={beh_m + 1} rise_delay=200p fall_delay=200p
aout [fbd] [fb] beh_logic_out
.model gate d_and(rise_delay=1p fall_delay=1p)
.ends

.subckt div2_beh inp inn outp outn ibias vcml vss
rbias ibias vss 10k
ain [%vd(inp inn)] [clock] beh_cml_in
ahalf clock half divide
.model divide d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p
aout [half] [outp] cml
ainvert half halfn invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aoutn [halfn] [outn] cml
.model cml dac_bridge out_low={vcml - beh_swing} out_high={vcml} t_rise=20p t_fall=20p
.ends

.subckt c2c_beh inp inn out ibias vcml vdd vss
rbias ibias vss 10k
ain [%vd(inp inn)] [clock] beh_cml_in
aout [clock] [out] buffer
.model buffer dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends

.subckt pfd_beh ref fb up upb dn dnb vdd vss
ain [ref fb] [dref dfb] beh_logic_in
aone one high
.model high d_pullup(load=0)
azero zero low
.model low d_pulldown(load=0)
aup one dref zero reset dup dupb flop
adn one dfb zero reset ddn ddnb flop
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
aboth [dup ddn] reset gate
.model gate d_and(rise_delay=100p fall_delay=20p)
aout [dup dupb ddn ddnb] [up upb dn dnb] beh_logic_out
.ends

.subckt cp_beh up upb dn dnb mode1 mode0 trim4 trim3 trim2 trim1 trim0 ibias vfine_ref vfine vdd vss
+ unit=2.2e-6 r=10k c3=0.8p
rbias ibias vss 10k
btrim trim vss v={(16*v(trim4,vss) + 8*v(trim3,vss) + 4*v(trim2,vss) + 2*v(trim1,vss) + v(trim0,vss))/v(vdd,vss)}
rtrim trim vss 1meg
bpump vss vfine i={unit*v(trim)*(v(mode1,vss)/v(vdd,vss)
+ + v(mode0,vss)/v(vdd,vss)*(v(up,vss)*v(dnb,vss) - v(dn,vss)*v(upb,vss))/pow(v(vdd,vss), 2))}
rseries vfine_ref vfine {r}
cshunt vfine vss {c3}
.ends

.subckt tvc_beh up upb dn dnb ref done sample vinp vinn ibias vdd vss
+ itvc=200u cint=200f vreset=0.3
rbias ibias vss 10k
ain [ref] [dref] beh_logic_in
asample dref dsample late1
.model late1 d_buffer(rise_delay=1.5n fall_delay=1.5n)
alate dref dlate late2
.model late2 d_buffer(rise_delay=3.5n fall_delay=3.5n)
anot dsample dhold invert
.model invert d_inverter(rise_delay=10p fall_delay=10p)
aclear [dlate dhold] dclear gate
.model gate d_and(rise_delay=10p fall_delay=10p)
aout [dsample dclear] [sample clear] beh_logic_out
bp vss vinp i={itvc*v(up,vss)*v(dnb,vss)/pow(v(vdd,vss), 2) - v(clear,vss)/v(vdd,vss)*(v(vinp,vss) - vreset)/1k}
bn vss vinn i={itvc*v(dn,vss)*v(upb,vss)/pow(v(vdd,vss), 2) - v(clear,vss)/v(vdd,vss)*(v(vinn,vss) - vreset)/1k}
cp vinp vss {cint}
cn vinn vss {cint}
.ic v(vinp)=0.3 v(vinn)=0.3
.ends

.subckt sar_beh vinp vinn vrefp vrefn sample code3 code2 code1 code0 done vdd vss
bq q vss v={max(0, min(15, floor(8 + 16*v(vinp, vinn)/v(vrefp, vrefn))))}
rq q vss 1meg
b3 x3 vss v={floor(v(q)/8)}
b2 x2 vss v={floor(v(q)/4) - 2*floor(v(q)/8)}
b1 x1 vss v={floor(v(q)/2) - 2*floor(v(q)/4)}
b0 x0 vss v={v(q) - 2*floor(v(q)/2)}
abits [x3 x2 x1 x0 sample] [d3 d2 d1 d0 dsample] bits
.model bits adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
azero zero low
.model low d_pulldown(load=0)
a3 d3 dsample zero zero q3 nq3 flop
a2 d2 dsample zero zero q2 nq2 flop
a1 d1 dsample zero zero q1 nq1 flop
a0 d0 dsample zero zero q0 nq0 flop
.model flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=10p fall_delay=10p)
adone dsample ddone late
.model late d_buffer(rise_delay=2n fall_delay=2n)
aout [q3 q2 q1 q0 ddone] [code3 code2 code1 code0 done] beh_logic_out
.ends

.subckt bias_beh ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd vss
bvrefp vrefp vss v={v(vdd,vss)/2 + 0.2}
bvrefn vrefn vss v={v(vdd,vss)/2 - 0.2}
bvfine vfine_ref vss v={beh_vfine_ref}
.ends

* Phase-domain oscillator and divider for the loop's settling run. The oscillator carries its
* phase on outp as cycles gained on the nominal frequency beh_fit_nom (outn is its return), and
* the divider turns that phase into fb edges, so the run has no waveform at the ring frequency
* and needs no time step on its scale. The bench fits both blocks at each corner and sets the
* beh_fit_* parameters: the ring's frequency at the fit point and its gains from the ring runs,
* the DAC current at the fit code and per code from a DAC run, and the first fb edge after the
* divider's release from the parked run of the transistor loop.

.subckt ring_phase_beh band3 band2 band1 band0 vfine idac ibias outp outn vcml vdd vss
vsense tail idac 0
etail tail vss vcml vss {beh_tail/2.5}
rbias ibias vss 10k
cfine vfine vss 20f
* the band is clamped, because source stepping takes vdd near zero before the band inputs
bband band vss v={min(15, max(0, (8*v(band3,vss) + 4*v(band2,vss) + 2*v(band1,vss) + v(band0,vss))/max(v(vdd,vss), 0.1)))}
rband band vss 1meg
bdac dac vss v={i(vsense)}
rdac dac dacf 1k
cdac dacf vss {beh_dac_tau/1k}
* and clamped again here, where a Newton iterate of the band node can overflow pow()
bfreq freq vss v={pow(beh_band_step, min(15, max(0, v(band))) - beh_fit_band)*(beh_fit_f
+ + beh_fit_kdac*(v(dacf) - beh_fit_idac)/beh_fit_ilsb + beh_fit_kfine*(v(vfine,vss) - beh_fit_vfine))}
rfreq freq vss 1meg

* cycles gained on the nominal frequency since the divider's release
bphase vss outp i={(v(freq) - beh_fit_nom)*1e-9*(1 + tanh((time - beh_fit_release)/10e-12))/2}
cphase outp vss 1e-9
rphase outp vss 1e15
rreturn outn vss 1k
.ic v(outp)=0
.ends

.subckt c2c_phase_beh inp inn out ibias vcml vdd vss
* no clock output in the settling run, whose oscillator carries phase and not a waveform
rbias ibias vss 10k
rout out vss 1k
.ends

.subckt divider_phase_beh inp inn p2 p1 p0 s rst meas_en fb
+ meas_count11 meas_count10 meas_count9 meas_count8 meas_count7 meas_count6
+ meas_count5 meas_count4 meas_count3 meas_count2 meas_count1 meas_count0
+ ibias_div2 ibias_c2c vcml vdd vss
rbias1 ibias_div2 vss 10k
rbias2 ibias_c2c vss 10k
rcount11 meas_count11 vss 1k
rcount10 meas_count10 vss 1k
rcount9 meas_count9 vss 1k
rcount8 meas_count8 vss 1k
rcount7 meas_count7 vss 1k
rcount6 meas_count6 vss 1k
rcount5 meas_count5 vss 1k
rcount4 meas_count4 vss 1k
rcount3 meas_count3 vss 1k
rcount2 meas_count2 vss 1k
rcount1 meas_count1 vss 1k
rcount0 meas_count0 vss 1k

* ring cycles since the first fb edge
bcycles cycles vss v={beh_fit_nom*(time - beh_fit_first) + v(inp, inn)}
rcycles cycles vss 1meg

* fb rises at every 2M cycles and is held low before the first edge, with the transistor divider's rise time
bfb drive vss v={v(vdd,vss)/4*(1 + tanh(4*(v(cycles) + beh_fit_m/2)))
+ *(1 + tanh(beh_fit_steep*sin(3.141592654*v(cycles)/beh_fit_m)))}
rfb drive fb 200
.ends
