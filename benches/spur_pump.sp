* spur_pump: pump currents at the lock voltages of the spur channels

* ==============================================================================
* spur_pump.sp         pump output current, up, dn, idle and disabled
* ==============================================================================

* Filled by benches/spur.py through .param values, after vdd: icp_b0 to
* icp_b2 and vlock0, vlock1. Each operating point prints one line
* "pump VCP UP DN ENABLE CURRENT", the current positive when it sources
* into vcp.

.csparam vlock0 = {vlock0}
.csparam vlock1 = {vlock1}

* ------------------------------------------------------------------------------
* Pump and bias, every input through a kit buffer
* ------------------------------------------------------------------------------
vup            up_src       0    0
vdn            dn_src       0    0
ven            enable_src   0    0
vicp0          icp0_src     0    {vddv * icp_b0}
vicp1          icp1_src     0    {vddv * icp_b1}
vicp2          icp2_src     0    {vddv * icp_b2}
xup            up up_src vdd 0 sg13g2_buf_1
xdn            dn dn_src vdd 0 sg13g2_buf_1
xen            enable enable_src vdd 0 sg13g2_buf_1
xicp0          icp0 icp0_src vdd 0 sg13g2_buf_1
xicp1          icp1 icp1_src vdd 0 sg13g2_buf_1
xicp2          icp2 icp2_src vdd 0 sg13g2_buf_1
xbias          nbias vdd 0 cp_bias
xcp            up dn enable icp0 icp1 icp2 nbias vcp_pump vdd 0 charge_pump
vprobe         vcp_pump     vcp          0
vcp            vcp          0    0.6

.csparam supply = {vddv}

.options trtol=1

.control
compose ups values 0 0 1 0
compose dns values 0 0 0 1
compose ens values 1 0 1 1
let point = 0
while point < 2
  let vlock = vlock$&point
  alter vcp dc = $&vlock
  let case = 0
  while case < 4
    let up_level = supply * ups[case]
    let dn_level = supply * dns[case]
    let en_level = supply * ens[case]
    alter vup dc = $&up_level
    alter vdn dc = $&dn_level
    alter ven dc = $&en_level
    op
    echo "pump $&vlock $&up_level $&dn_level $&en_level $&i(vprobe)"
    destroy all
    let case = case + 1
  end
  let point = point + 1
end
.endc
