kayspreadsynth simulator check
* ------------------------------------------------------------------------------------------------
* tool_check.sp : ngspice with the kit's OSDI models and d_cosim
* ------------------------------------------------------------------------------------------------

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm

* inverter on the kit's devices
Vdd     vdd     0       0.7
Vin     in      0       0
Np      out     in      vdd     vdd     pmos_lvt    nfin=2
Nn      out     in      0       0       nmos_lvt    nfin=2

* logic held in reset, its presc_rst output high
Vzero   zero    0       0
Abr     [zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+       [d_i16 d_i15 d_i14 d_i13 d_i12 d_i11 d_i10 d_i9 d_i8 d_i7 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1
+        d_i0]  in_adc
.model in_adc adc_bridge(in_low=0.35 in_high=0.35)
Actrl   [d_i16 d_i15 d_i14 d_i13 d_i12 d_i11 d_i10 d_i9 d_i8 d_i7 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1
+        d_i0]
+       [d_o28 d_o27 d_o26 d_o25 d_o24 d_o23 d_o22 d_o21 d_o20 d_o19 d_o18 d_o17 d_o16 d_o15
+        d_o14 d_o13 d_o12 d_o11 d_o10 d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0]
+       ctrl_cosim
.model ctrl_cosim d_cosim(simulation="$ROOT/build/rtl/pll_ctrl_cosim.so" delay=20p)
Aout    [d_o5] [presc_rst] out_dac
.model out_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
Cout    presc_rst 0 1f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
op
let vout = v(out)
echo "inverter_out_v = $&vout"
tran 10p 1n
* presc_rst is high in reset, and stays low if the logic never loaded
let rst_out = v(presc_rst)[length(v(presc_rst)) - 1]
echo "cosim_presc_rst_v = $&rst_out"
.endc
.end
