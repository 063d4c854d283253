roapeak ambient_bound bench
* M1 and M2 margins over saturation at 10, 20, 50, 100 and 200 uA of DC photocurrent, with the
* loop on and then with alc_en low. Devices are probed by their schematic names, so run it
* with --schematic.
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
iph 0 pd dc 0
xpd pd in photodiode
xdut in out ref en vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
* pieces of the printed names, since a variable's name would run on into a following underscore
set sep = _
set mv = _mv
set ua_unit = _ua
save @n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vdss]
save @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vdss]
save @n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vdss]
save @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vdss]
save @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vdss]
save @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vds] @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vdss]

* sweep the light in 10 uA steps with the loop on, then with alc_en low; a sweep carries each
* point's solution to the next, where a lone operating point per current failed to converge
foreach mode on off
  dc iph 0 200u 10u
  let m1ma = @n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vdss]
  let m1mb = @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vdss]
  let m1da = @n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vdss]
  let m1db = @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vdss]
  let m2m = @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vdss]
  let m2d = @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vdss]

  * the least margin at each point, mV
  let least = m1ma
  let least = least * (least lt m1mb) + m1mb * (least ge m1mb)
  let least = least * (least lt m1da) + m1da * (least ge m1da)
  let least = least * (least lt m1db) + m1db * (least ge m1db)
  let least = least * (least lt m2m) + m2m * (least ge m2m)
  let least = least * (least lt m2d) + m2d * (least ge m2d)
  let least = 1e3 * least

  * the bound: the largest current up to which every margin is positive (0 if 10 uA fails);
  * a margin that is not a number fails too
  set bound = 0
  set failed = 0
  foreach ua 10 20 50 100 200
    let point = $ua / 10
    let value = least[point]
    echo "least$sep$mode$sep$ua$mv = $&value"
    if $&value > 0
      if $failed = 0
        set bound = $ua
      end
    else
      set failed = 1
    end
  end
  echo "bound$sep$mode$ua_unit = $bound"
  alter ven dc = 0
end
.endc
.end
