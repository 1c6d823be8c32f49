Lock window bench

.param lead_dn=0 lead_up=0 overlap=130p stall_len=0 tfirst=2n

.option method=trap

vdd vdd 0 {vdd}

* clear, then one pulse pair; the leading pulse starts at tfirst
vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
rclear clear_src clear 50
vup up_src 0 pulse(0 {vdd} {tfirst+lead_dn} 40p 40p {lead_up+overlap+stall_len-40p} 100n)
vdn dn_src 0 pulse(0 {vdd} {tfirst+lead_up} 40p 40p {lead_dn+overlap-40p} 100n)
rup up_src up 50
rdn dn_src dn 50

xdut up dn clear early late stall vdd 0 lock_window

.tran 2p 8n
.csparam half={vdd/2}

.control
set num_threads=1

* smallest dn lead that sets early
set w_early = 0
foreach lead 10p 15p 20p 25p 30p 35p 40p 45p 50p 60p 80p 100p
  alterparam lead_dn=$lead
  alterparam lead_up=0
  reset
  tran 2p 6n 0 5p
  meas tran flag find v(early) at=5.9n
  if flag > half
    if $w_early = 0
      set w_early = "$lead"
    end
  end
end

* smallest up lead that sets late
set w_late = 0
foreach lead 10p 15p 20p 25p 30p 35p 40p 45p 50p 60p 80p 100p
  alterparam lead_dn=0
  alterparam lead_up=$lead
  reset
  tran 2p 6n 0 5p
  meas tran flag find v(late) at=5.9n
  if flag > half
    if $w_late = 0
      set w_late = "$lead"
    end
  end
end

* shortest lone up pulse that sets stall
set stall_len = 0
foreach len 1.5n 2n 2.25n 2.5n 2.75n 3n 3.5n 4n
  alterparam lead_dn=0
  alterparam lead_up=0
  alterparam stall_len=$len
  reset
  tran 5p 8n 0 10p
  meas tran flag find v(stall) at=7.9n
  if flag > half
    if $stall_len = 0
      set stall_len = "$len"
    end
  end
end

let w_early_ps = $w_early*1e12
let w_late_ps = $w_late*1e12
let stall_ns = $stall_len*1e9
echo "w_early_ps = $&w_early_ps"
echo "w_late_ps = $&w_late_ps"
echo "stall_ns = $&stall_ns"
.endc

.end
