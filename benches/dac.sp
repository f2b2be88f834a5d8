* dac: rt_dac static transfer over all 256 codes (DC operating point per code)
* Code bits D7..D0 / DB7..DB0 at 3.3 V levels (as rt_lshift gives them) through 1 kohm source
* resistance; VTAP loaded by the gate of rt_vbuf's input (the real buffer, biased from a
* diode-connected nfet_g5v0d10v5 W 2 L 2 fed about 10 uA by a kit resistor), output into 12 pF.
.csparam vtop={vdd33}
vsup vdd33 0 dc {vdd33}
* string supply measured on its own
vdac vdd33 vdac_s dc 0
vd0 d0s 0 dc 0
vdb0 db0s 0 dc {vdd33}
rd0 d0s d0 1k
rdb0 db0s db0 1k
vd1 d1s 0 dc 0
vdb1 db1s 0 dc {vdd33}
rd1 d1s d1 1k
rdb1 db1s db1 1k
vd2 d2s 0 dc 0
vdb2 db2s 0 dc {vdd33}
rd2 d2s d2 1k
rdb2 db2s db2 1k
vd3 d3s 0 dc 0
vdb3 db3s 0 dc {vdd33}
rd3 d3s d3 1k
rdb3 db3s db3 1k
vd4 d4s 0 dc 0
vdb4 db4s 0 dc {vdd33}
rd4 d4s d4 1k
rdb4 db4s db4 1k
vd5 d5s 0 dc 0
vdb5 db5s 0 dc {vdd33}
rd5 d5s d5 1k
rdb5 db5s db5 1k
vd6 d6s 0 dc 0
vdb6 db6s 0 dc {vdd33}
rd6 d6s d6 1k
rdb6 db6s db6 1k
vd7 d7s 0 dc 0
vdb7 db7s 0 dc {vdd33}
rd7 d7s d7 1k
rdb7 db7s db7 1k
xdac d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 vtap vdac_s 0 rt_dac
* bias for rt_vbuf: about 10 uA at 3.3 V from a res_xhigh_po of about 0.235 Mohm into the diode
xrb vdd33 nbuf 0 sky130_fd_pr__res_xhigh_po w=1 l=111
xmb nbuf nbuf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf vtap vb nbuf vdd33 0 rt_vbuf
* 12 pF kit MIM load (77 x 77 um at about 2 fF/um^2)
xcl vb 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.save v(vtap) v(vb) i(vdac) v(nbuf)
.control
set num_threads=1
* all figures live in the constants plot (made before the first analysis); each op plot is
* destroyed after use
let c = 0
let bt = 0
let lv = 0
let lb = 0
let v0 = 0
let v255 = 0
let vt = 0
let it = 0
let imax = 0
let lsb = 1
let dnl = 0
let inl = 0
let cdnl = 0
let cinl = 0
let d = 0
let e = 0
let vmin = 0
let vmax = 0
let vprev = 0
let vnb = 0
let bd = 0
  let bt = floor(c/1) - 2*floor(c/2)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd0 dc = $&lv
  alter vdb0 dc = $&lb
  let bt = floor(c/2) - 2*floor(c/4)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd1 dc = $&lv
  alter vdb1 dc = $&lb
  let bt = floor(c/4) - 2*floor(c/8)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd2 dc = $&lv
  alter vdb2 dc = $&lb
  let bt = floor(c/8) - 2*floor(c/16)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd3 dc = $&lv
  alter vdb3 dc = $&lb
  let bt = floor(c/16) - 2*floor(c/32)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd4 dc = $&lv
  alter vdb4 dc = $&lb
  let bt = floor(c/32) - 2*floor(c/64)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd5 dc = $&lv
  alter vdb5 dc = $&lb
  let bt = floor(c/64) - 2*floor(c/128)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd6 dc = $&lv
  alter vdb6 dc = $&lb
  let bt = floor(c/128) - 2*floor(c/256)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd7 dc = $&lv
  alter vdb7 dc = $&lb
op
let v0 = v(vtap)
let imax = abs(i(vdac))
let vnb = v(nbuf)
destroy all
echo "nbuf_v = $&vnb"
let c = 255
  let bt = floor(c/1) - 2*floor(c/2)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd0 dc = $&lv
  alter vdb0 dc = $&lb
  let bt = floor(c/2) - 2*floor(c/4)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd1 dc = $&lv
  alter vdb1 dc = $&lb
  let bt = floor(c/4) - 2*floor(c/8)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd2 dc = $&lv
  alter vdb2 dc = $&lb
  let bt = floor(c/8) - 2*floor(c/16)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd3 dc = $&lv
  alter vdb3 dc = $&lb
  let bt = floor(c/16) - 2*floor(c/32)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd4 dc = $&lv
  alter vdb4 dc = $&lb
  let bt = floor(c/32) - 2*floor(c/64)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd5 dc = $&lv
  alter vdb5 dc = $&lb
  let bt = floor(c/64) - 2*floor(c/128)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd6 dc = $&lv
  alter vdb6 dc = $&lb
  let bt = floor(c/128) - 2*floor(c/256)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd7 dc = $&lv
  alter vdb7 dc = $&lb
op
let v255 = v(vtap)
destroy all
let lsb = (v255 - v0)/255
let vmin = v0
let vmax = v255
let vprev = v0
let c = 1
while c < 256
  let bt = floor(c/1) - 2*floor(c/2)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd0 dc = $&lv
  alter vdb0 dc = $&lb
  let bt = floor(c/2) - 2*floor(c/4)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd1 dc = $&lv
  alter vdb1 dc = $&lb
  let bt = floor(c/4) - 2*floor(c/8)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd2 dc = $&lv
  alter vdb2 dc = $&lb
  let bt = floor(c/8) - 2*floor(c/16)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd3 dc = $&lv
  alter vdb3 dc = $&lb
  let bt = floor(c/16) - 2*floor(c/32)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd4 dc = $&lv
  alter vdb4 dc = $&lb
  let bt = floor(c/32) - 2*floor(c/64)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd5 dc = $&lv
  alter vdb5 dc = $&lb
  let bt = floor(c/64) - 2*floor(c/128)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd6 dc = $&lv
  alter vdb6 dc = $&lb
  let bt = floor(c/128) - 2*floor(c/256)
  let lv = bt*vtop
  let lb = (1-bt)*vtop
  alter vd7 dc = $&lv
  alter vdb7 dc = $&lb
  op
  let vt = v(vtap)
  let it = abs(i(vdac))
  destroy all
  if it > imax
    let imax = it
  end
  let d = abs((vt - vprev)/lsb - 1)
  if d > dnl
    let dnl = d
    let cdnl = c
  end
  let e = abs((vt - v0)/lsb - c)
  if e > inl
    let inl = e
    let cinl = c
  end
  if vt < vmin
    let vmin = vt
  end
  if vt > vmax
    let vmax = vt
  end
  if c - 16*floor(c/16) = 0
    let bd = (vt - vprev)/lsb - 1
    echo "boundary_err_lsb_$&c = $&bd"
  end
  let vprev = vt
  let c = c + 1
end
let ius = imax*1e6
let lsbmv = lsb*1e3
let fs_frac = v255/vtop
let z_frac = v0/vtop
echo "vtap_min_v = $&vmin"
echo "vtap_max_v = $&vmax"
echo "code0_frac_vdd33 = $&z_frac"
echo "code255_frac_vdd33 = $&fs_frac"
echo "lsb_mv = $&lsbmv"
echo "dnl_max_lsb = $&dnl"
echo "dnl_worst_code = $&cdnl"
echo "inl_max_lsb = $&inl"
echo "inl_worst_code = $&cinl"
echo "i_string_ua = $&ius"
.endc
.end
