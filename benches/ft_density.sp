* npn13G2 peak-fT current

* Run it from the kit's model folder (make ft-density). The collector sits on
* a DC source, so h21 = i(vc) for the 1 A AC base current, and fT is |h21|
* times 5 GHz while |h21| is well above one. The collector voltages are those
* the stages see at slow_hot.

.lib cornerHBT.lib hbt_wcs

ib 0 b dc 1u ac 1
vc c 0 0.8
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
foreach tc 125 27
  option temp = $tc
  foreach vce 0.77 0.80 1.0
    alter vc dc = $vce
    setplot const
    let best_ft = 0
    let best_ic = 0
    let ibias = 0.1e-6
    while ibias lt 20e-6
      alter ib dc = $&ibias
      op
      let ic_now = -i(vc)
      set ic_val = "$&ic_now"
      ac lin 1 5e9 5e9
      let ft_now = mag(i(vc))*5e9
      set ft_val = "$&ft_now"
      setplot const
      destroy all
      let ft_new = $ft_val
      if ft_new gt best_ft
        let best_ft = $ft_val
        let best_ic = $ic_val
      end
      let ibias = ibias*1.05
    end
    let best_ma = best_ic*1e3
    let best_ghz = best_ft/1e9
    echo "ft_peak temp=$tc vce=$vce ic_ma=$&best_ma ft_ghz=$&best_ghz"
  end
end
.endc
.end
