s11 bench
* ----------------------------------------------------------------------------
* s11.sp  Input match over the passive extremes at codes 0, 4, 7
* ----------------------------------------------------------------------------
* Coils move by their tol parameter. The MIMs CT, Cdc and CL move by a parallel
* element of +-10% of their kit value at this corner, from tn, across gi-g and
* from d. The input ground's bond moves with the coils, since it is part of
* the input network. Ld and CL are moved on the worst case of the input
* extremes. s11_return_db is the nominal case with the ground bonds of the
* stage and the buffer at the datasheet's largest inductance. lgnd_sweep and
* tbi_sweep move the ground bonds and the input ground's bond for the bond
* sweeps, the extremes of the latter about its swept value.
.include dut.spice

.param tl1=1 tlg=1 tls=1 tld=1 tbi=1 xct=0 xcdc=0 xcl=0 code=4 ret=0 lgnd_sweep=0 tbi_sweep=1
.param lgnd={lgnd_sweep > 0 ? lgnd_sweep : 0.5n + ret*(ground_bond_max - 0.5n)}
.param cmim_ct  = {sw_cap_mim_ca*(ct_w+sw_cap_mim_dw*1e6)*(ct_l+sw_cap_mim_dw*1e6)}
.param cmim_cdc = {sw_cap_mim_ca*(cdc_w+sw_cap_mim_dw*1e6)*(cdc_l+sw_cap_mim_dw*1e6)}
.param cmim_cl  = {sw_cap_mim_ca*(cl_w+sw_cap_mim_dw*1e6)*(cl_l+sw_cap_mim_dw*1e6)}

* supply and ports
Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package lgnd={lgnd} tbi={tbi*tbi_sweep}
VIN   rfsrc 0 dc 0 ac 1 portnum 1 z0 50
XPIN  rfsrc vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
VOUT  rfo 0 dc 0 ac 0 portnum 2 z0 50

* static logic levels, normal mode
Vt0   t0 0 {vdd*(code-2*floor(code/2))}
Vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2   t2 0 {vdd*floor(code/4)}
Ven   en 0 0

XDUT  rfsrc rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana tl1={tl1} tlg={tlg} tls={tls} tld={tld}

* the search's predicted worst, carried as a node voltage
VPRED pred 0 {search_s11_db}

* MIM extremes
CXCT  xdut.tn vssi       {xct*cmim_ct}
CXCDC xdut.gi xdut.g     {xcdc*cmim_cdc}
CXCL  xdut.d vssl        {xcl*cmim_cl}

.control
set num_threads=1
op
let predicted = v(pred)
set predicted = $&predicted
setplot const
let worst_tol = -100
let worst_nom = -100
let worst_ret = -100
let runs = 0
let cdc_runs = 0
let load_runs = 0
let worst_input = -100
set worst_code = 4
set worst_l1 = 1
set worst_lg = 1
set worst_ls = 1
set worst_ct = 0
set worst_cdc = 0
set worst_bi = 1
foreach code 0 4 7
  alterparam code = $code
  alterparam tl1 = 1
  alterparam tlg = 1
  alterparam tls = 1
  alterparam xct = 0
  alterparam xcdc = 0
  alterparam tbi = 1
  reset
  sp lin 18 3.1e9 4.8e9
  let s11 = db(s_1_1)
  let w = vecmax(s11)
  echo "nominal code $code worst s11 $&w dB"
  if w > worst_nom
    let worst_nom = w
  end

  alterparam ret = 1
  reset
  sp lin 18 3.1e9 4.8e9
  let s11 = db(s_1_1)
  let w = vecmax(s11)
  echo "ground return code $code worst s11 $&w dB"
  if w > worst_ret
    let worst_ret = w
  end
  alterparam ret = 0

  foreach a 0.9 1.1
    foreach b 0.9 1.1
      foreach c 0.9 1.1
        foreach d -0.1 0.1
          foreach e -0.1 0.1
           foreach f 0.9 1.1
            alterparam tl1 = $a
            alterparam tlg = $b
            alterparam tls = $c
            alterparam xct = $d
            alterparam xcdc = $e
            alterparam tbi = $f
            reset
            sp lin 18 3.1e9 4.8e9
            let s11 = db(s_1_1)
            let w = vecmax(s11)
            let runs = runs + 1
            if $e ne 0
              let cdc_runs = cdc_runs + 1
            end
            if w > worst_tol
              let worst_tol = w
              set worst_code = $code
              set worst_l1 = $a
              set worst_lg = $b
              set worst_ls = $c
              set worst_ct = $d
              set worst_cdc = $e
              set worst_bi = $f
              echo "new worst: code $code l1 $a lg $b ls $c ct $d cdc $e bond $f s11 $&w dB"
            end
           end
          end
        end
      end
    end
  end
end
let worst_input = worst_tol

* Ld and CL extremes on the worst input case
alterparam code = $worst_code
alterparam tl1 = $worst_l1
alterparam tlg = $worst_lg
alterparam tls = $worst_ls
alterparam xct = $worst_ct
alterparam xcdc = $worst_cdc
alterparam tbi = $worst_bi
foreach ldx 0.9 1.1
  foreach clx -0.1 0.1
    alterparam tld = $ldx
    alterparam xcl = $clx
    reset
    sp lin 18 3.1e9 4.8e9
    let s11 = db(s_1_1)
    let w = vecmax(s11)
    let load_runs = load_runs + 1
    echo "load extremes: code $worst_code ld $ldx cl $clx s11 $&w dB"
    if w > worst_tol
      let worst_tol = w
    end
  end
end
echo "s11_runs = $&runs"
echo "s11_load_runs = $&load_runs"
echo "s11_input_db = $&worst_input"
echo "s11_cdc_runs = $&cdc_runs"
echo "s11_search_db = $predicted"
echo "s11_nom_db = $&worst_nom"
echo "s11_tol_db = $&worst_tol"
echo "s11_return_db = $&worst_ret"
.endc
.end
