* CONTROL LOGIC
* ctrl runs in Icarus from build/rtl/ctrl_cosim.vvp (make rtl).
.subckt ctrl_cosim vdd vss clk rst_n range_sel chop_en hi_on lo_off chop

* INPUT GATES
* Each pin loads its driver with an input cell's gate. The bridges switch at
* half the supply as it stands, with no unknown band, because a clock that
* passed through x would give Icarus two rising edges. The supply is taken
* as at least 0.1 V, so a deck that ramps it from zero does not divide by it.
cclk clk vss 3f
crst rst_n vss 3f
csel range_sel vss 3f
cchopen chop_en vss 3f
bclk clk_unit 0 v = v(clk, vss) / max(v(vdd, vss), 0.1)
brst rst_unit 0 v = v(rst_n, vss) / max(v(vdd, vss), 0.1)
bsel sel_unit 0 v = v(range_sel, vss) / max(v(vdd, vss), 0.1)
bchopen chop_en_unit 0 v = v(chop_en, vss) / max(v(vdd, vss), 0.1)
ain [clk_unit rst_unit sel_unit chop_en_unit] [dclk drst dsel dchopen] ctrl_input
.model ctrl_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n

* LOGIC
* delay stands for a register's clock-to-output time.
alogic [dclk drst dsel dchopen] [dhi dlo dchop] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=0.3n

* OUTPUT CELLS
* Rail-to-rail edges of 0.15 ns through a cell's output resistance.
aout [dhi dlo dchop] [hi_unit lo_unit chop_unit] ctrl_output
.model ctrl_output dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.15n t_fall=0.15n
bhi hi_cell vss v = v(hi_unit) * v(vdd, vss)
blo lo_cell vss v = v(lo_unit) * v(vdd, vss)
bchop chop_cell vss v = v(chop_unit) * v(vdd, vss)
rhi hi_cell hi_on 500
rlo lo_cell lo_off 500
rchop chop_cell chop 500
.ends ctrl_cosim
