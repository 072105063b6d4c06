* npn13G2 Nx=1: collector current of peak fT, ss (wcs) HBT models, at 125 C and 27 C
*
* Outside the sign-off configuration. Run it from a folder holding the kit's
* ngspice .spiceinit (the osdi lines), with the kit's model folder on the
* source path, for example:
*   cd $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models && ngspice -b /path/to/benches/ft_density.sp
* The base is fed by a DC current with a 1 A AC current on top, the collector
* sits on a DC source (an AC short), so h21 = i(vc) and fT = |h21| * 5 GHz,
* which holds while |h21| is well above one. The base current is stepped by
* 5% and the collector current of the largest fT is printed, with that fT.
* The collector voltages are those the stages see at slow_hot: VGA unit
* 0.77 V (vdd - 0.85 V, as in the bias bench), buffer and interpolator pair
* about 0.80 V (vdd - VBE of the cascode or quad device), and 1.0 V.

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
