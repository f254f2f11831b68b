* npn13G2 unit: fT and fmax against collector current

* the collector source is the ac short of the output port, the base source that of the input port
xq c b 0 0 npn13G2 Nx=1
vc c 0 dc 1.0 ac 0
vb b 0 dc 0.84 ac 1

* away from 27 C the op from a cold thermal node hands the temperature limiter a NaN and falls back to gmin stepping
.nodeset v(xq.t)=10

.control

* sweep grid
* points 0 to 30 run at the CB collector voltage (1.0 V), 0.25 to 4.0 mA; the last point is the CE at 0.65 V, 1 mA
* the sweep reaches 4 mA because fT still rises at 2 mA
let points = 32
let sweep_points = 31
let index_1ma = 6
let index_ce = 31
let target = 0.25e-3 + 0.125e-3*vector(points)
let vce = 0*vector(points) + 1.0
let target[index_ce] = 1e-3
let vce[index_ce] = 0.65

* results
let ic_ma = vector(points)*0
let vbe_v = vector(points)*0
let ft_ghz = vector(points)*0
let fmax_ghz = vector(points)*0
let converged = vector(points)*0

* both extrapolations assume a single pole: |h21| and sqrt(U) fall at -20 dB/decade
* the ac grid is 20 to 140 GHz in 20 GHz steps: fT from 20 GHz, fmax from 40 GHz, and U at 140 GHz as it stands
let f_ft = 20e9
let f_fmax = 40e9
let u_140_db = vector(points)*0

* loop state
* a vector first made after an analysis belongs to that plot and goes with destroy, so every one starts here
let k = 0
let n = 0
let vbe = 0.84
let vbe_last = 0
let log_last = 0
let log_ic = 0
let slope = 0.026
let error = 1
let h21 = 0
let u = 0
let u_140 = 0
let vc_now = 0

while k < points
  let vc_now = vce[k]
  alter vc dc = $&vc_now
  let n = 0
  let error = 1
  let slope = 0.026

  * vbe for the target current
  * self-heating lowers dVbe/dln(Ic) well below kT/q, so the slope is taken by secant
  while n < 30 & abs(error) > 1e-4
    alter vb dc = $&vbe
    op
    let log_ic = ln(-i(vc))
    if n > 0 & abs(log_ic - log_last) > 1e-7
      let slope = (vbe - vbe_last)/(log_ic - log_last)
      if slope < 0.005
        let slope = 0.005
      end
      if slope > 0.05
        let slope = 0.05
      end
    end
    let error = ln(target[k]) - log_ic
    let ic_ma[k] = 1e3*exp(log_ic)
    let vbe_v[k] = vbe
    let vbe_last = vbe
    let log_last = log_ic
    if abs(error) > 1e-4
      let vbe = vbe + slope*error
    end
    let n = n + 1
    destroy all
  end
  let converged[k] = abs(error) <= 1e-4
  alter vb dc = $&vbe

  * two-port Y from a drive at each port in turn
  alter vb acmag = 1
  alter vc acmag = 0
  ac lin 7 20e9 140e9
  set drive_base = $curplot
  let y11 = -i(vb)
  let y21 = -i(vc)
  alter vb acmag = 0
  alter vc acmag = 1
  ac lin 7 20e9 140e9
  let y11 = {$drive_base}.y11
  let y21 = {$drive_base}.y21
  let y12 = -i(vb)
  let y22 = -i(vc)

  * fT from h21, fmax from Mason's U
  let h21 = mag(y21[0]/y11[0])
  let u = mag(y21[1] - y12[1])^2/(4*(real(y11[1])*real(y22[1]) - real(y12[1])*real(y21[1])))
  let u_140 = mag(y21[6] - y12[6])^2/(4*(real(y11[6])*real(y22[6]) - real(y12[6])*real(y21[6])))
  let ft_ghz[k] = 1e-9*h21*f_ft
  let fmax_ghz[k] = 1e-9*sqrt(u)*f_fmax
  let u_140_db[k] = 10*log10(u_140)
  destroy all
  let k = k + 1
end

setplot const
print target ic_ma vce vbe_v ft_ghz fmax_ghz u_140_db converged

* peak fT
let k_peak = 0
let k = 1
while k < sweep_points
  if ft_ghz[k] > ft_ghz[k_peak]
    let k_peak = k
  end
  let k = k + 1
end

* parabola through the peak point and its neighbours
let ft_peak = ft_ghz[k_peak]
let ic_peak = ic_ma[k_peak]
if k_peak > 0 & k_peak < sweep_points - 1
  let below = ft_ghz[k_peak - 1]
  let above = ft_ghz[k_peak + 1]
  let curvature = below - 2*ft_peak + above
  let shift = 0.5*(below - above)/curvature
  let ic_peak = ic_peak + shift*(ic_ma[k_peak + 1] - ic_ma[k_peak - 1])/2
  let ft_peak = ft_peak - 0.125*(below - above)^2/curvature
end

* figures
if mean(converged) < 1
  echo "unit_ft: the base bias did not reach the target current at every point"
else
  if k_peak = 0 | k_peak = sweep_points - 1
    echo "unit_ft: fT peaks at the edge of the current sweep"
  else
    echo "ic_peak_ma = $&ic_peak"
    echo "ft_peak_ghz = $&ft_peak"
  end
  let ic_1ma = ic_ma[index_1ma]
  let vbe_1ma = vbe_v[index_1ma]
  let ft_1ma = ft_ghz[index_1ma]
  let fmax_1ma = fmax_ghz[index_1ma]
  let u_140_1ma = u_140_db[index_1ma]
  let ft_ce = ft_ghz[index_ce]
  let fmax_ce = fmax_ghz[index_ce]
  echo "ic_ma = $&ic_1ma"
  echo "vbe_v = $&vbe_1ma"
  echo "ft_ghz = $&ft_1ma"
  echo "fmax_ghz = $&fmax_1ma"
  echo "u_140_db = $&u_140_1ma"
  echo "ft_ce_ghz = $&ft_ce"
  echo "fmax_ce_ghz = $&fmax_ce"
end
.endc

.end
