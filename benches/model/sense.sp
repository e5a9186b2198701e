retbit model parameters of the sense amplifier and q latch: resolve time and q delay
.csparam vsup={vdd}

* line levels at sae from the model's own equations, and the extracted wire of bl and rbl
.param drop_cell = 0.28
.param drop_ref = 0.14
.param sae_edge = 100p
.param wire_bl = 23f
.param wire_rbl = 23f

vdd vdd 0 {vdd}

* reads of 1, 0 and 1, one every 5 ns, lines precharged while sae is low
vbl sbl 0 pwl(0 {vdd} 0.5n {vdd} 1.0n {vdd} 5.5n {vdd} 6.0n {vdd - drop_cell} 8.5n {vdd - drop_cell}
+ 9.0n {vdd} 11.0n {vdd})
vrbl srbl 0 pwl(0 {vdd} 0.5n {vdd} 1.0n {vdd - drop_ref} 3.5n {vdd - drop_ref} 4.0n {vdd}
+ 5.5n {vdd} 6.0n {vdd - drop_ref} 8.5n {vdd - drop_ref} 9.0n {vdd} 10.5n {vdd} 11.0n {vdd - drop_ref})
rbl sbl bl 10k
rrbl srbl rbl 10k
vpre spre 0 pwl(0 0 0.4n 0 0.5n {vdd} 4.0n {vdd} 4.1n 0 5.4n 0 5.5n {vdd} 9.0n {vdd} 9.1n 0
+ 10.4n 0 10.5n {vdd})
rpre spre pre_b 200
vsae ssae 0 pwl(0 0 2.0n 0 {2.0n + sae_edge} {vdd} 4.0n {vdd} {4.0n + sae_edge} 0
+ 7.0n 0 {7.0n + sae_edge} {vdd} 9.0n {vdd} {9.0n + sae_edge} 0
+ 12.0n 0 {12.0n + sae_edge} {vdd} 14.0n {vdd} {14.0n + sae_edge} 0)
rsae ssae sae 200

* amplifier and latch with their loads
xsa bl rbl sae pre_b out outb vdd 0 sense_amp
xq out outb q vdd 0 q_latch
xqload qload q vdd 0 sg13g2_inv_1
cq q 0 10f

* line loads, precharge and write driver off, the 16 cells and the reference cell off
xpre bl rbl vdd 0 0 vdd 0 precharge
xwd bl rbl 0 0 vdd 0 write_driver
xload bl rbl 0 line_load
xcells bl vdd 0 dummy_cell cells=16
xref rbl 0 vdd 0 refcell
xdummy rbl vdd 0 dummy_cell cells=16
cblw bl 0 {wire_bl}
crblw rbl 0 {wire_rbl}

.control
set num_threads=1
tran 10p 15n 0 20p
let half = vsup / 2
let split = abs(v(out) - v(outb))
let worst = 0
let read = 2
while read <= 3
  let from = (read - 1) * 5n + 1.5n
  meas tran sae_at when v(sae)=$&half rise=1 td=$&from
  meas tran decided when split=$&half rise=1 td=$&from
  meas tran q_at when v(q)=$&half cross=1 td=$&from
  if q_at - sae_at > worst
    let worst = q_at - sae_at
    let t_resolve_ns = (decided - sae_at) * 1e9
    let t_q_ns = (q_at - decided) * 1e9
  end
  let read = read + 1
end
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_q_ns = $&t_q_ns"
.endc
.end
