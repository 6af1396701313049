* psrr_case.spice  Known ripple transfers for the supply-ripple code
* Deliberate test case. A divider puts {first} of the supply ripple on
* RF_BIAS in the first pass and {second} in the second, and the LNA
* ripple current is 2 uA per volt of RF_BIAS ripple on 1 mA.
VSUP      SUP     0       dc 0 ac 1
R1        SUP     RF      1k
R2        RF      0       {first}
.control
set noaskquit
set worstdc = 999
set worsthf = 999
set worstlnadc = 0
set worstlnahf = 0
set ilnadc = "{ilnadc}"
foreach pass 1 2
  if $pass = 2
    alter r2 = {second}
  end
  ac dec 1 10 1meg
  let vrf = v(rf)
  let ilna_ac = 2e-6*v(rf)
* MEASUREMENT
  destroy all
end
echo "rejection_dc_db = $worstdc"
echo "rejection_1mhz_db = $worsthf"
echo "lna_ripple_dc_pct_v = $worstlnadc"
echo "lna_ripple_1mhz_pct_v = $worstlnahf"
.endc
.end
