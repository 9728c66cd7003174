* Esstash bit cell ratio margins: write, allocate and restore fights on checkpoint 0

* Each margin compares the level that a fight holds a node at with the trip
* point of the inverter that this node drives, both from DC operating points of
* the same sample. Switches force nodes to break the cell loops, so a fight is
* solved at its start with the other side not yet helping, which makes the
* write and flip margins pessimistic. A trip point is found by making the
* inverter's input follow its output.

.csparam vsupply = {vdd}

* supply and port 0 lines
Vdd VDD 0 {vdd}
Vwwl wwl0 0 0
Valloc alloc0 0 0
Vrestore restore0 0 dc 0 pwl(0 0 100p 0 150p {vdd})

* write driver output stage, as in write_driver
Vzero zero 0 0
Vone one 0 0
XMwbln wbl0 zero 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMwblp wbl0 zero VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMwblbn wblb0 one 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMwblbp wblb0 one VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* cell, with read ports, write port 1 and checkpoints 1 to 3 idle
Xcell 0 0 0 0 0 0 0 wwl0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD wbl0 VDD wblb0 0 0 0 alloc0 0 0 0 restore0 VDD 0 rat_bit

* probes, to keep bus brackets out of the control section
Eq pq 0 xcell.q 0 1
Eqb pqb 0 xcell.qb 0 1
Ecq pcq 0 xcell.cq[0] 0 1
Ecqb pcqb 0 xcell.cqb[0] 0 1

* node forcing: a level from Vf, or with gain 1 on Ef the partner node's level
* In DC the switches follow the dc values of Vc. In the transient every node
* is held for the initial point and let go at 50 ps, before RESTORE rises.
.model force sw vt=0.5 vh=0 ron=1m roff=1e12
Vfq fq fqe 0
Efq fqe 0 pqb 0 0
Vcq cfq 0 dc 0 pwl(0 1 50p 1 60p 0)
Sfq fq xcell.q cfq 0 force
Vfqb fqb fqbe 0
Efqb fqbe 0 pq 0 0
Vcqb cfqb 0 dc 0 pwl(0 1 50p 1 60p 0)
Sfqb fqb xcell.qb cfqb 0 force
Vfcq fcq fcqe 0
Efcq fcqe 0 pcqb 0 0
Vccq cfcq 0 dc 0 pwl(0 1 50p 1 60p 0)
Sfcq fcq xcell.cq[0] cfcq 0 force
Vfcqb fcqb fcqbe 0
Efcqb fcqbe 0 pcq 0 0
Vccqb cfcqb 0 dc 0 pwl(0 1 50p 1 60p 0)
Sfcqb fcqb xcell.cqb[0] cfcqb 0 force

* starting guesses
* Without the read and restore stack nodes most operating points fall back to gmin
* stepping, which makes the run four times slower.
.nodeset v(xcell.cq[0])=0 v(xcell.cqb[0])={vdd} v(xcell.cq[1])=0 v(xcell.cqb[1])={vdd}
+ v(xcell.cq[2])=0 v(xcell.cqb[2])={vdd} v(xcell.cq[3])=0 v(xcell.cqb[3])={vdd}
+ v(xcell.ra[0])=0 v(xcell.ra[1])=0 v(xcell.ra[2])=0 v(xcell.ra[3])=0 v(xcell.ra[4])=0 v(xcell.ra[5])=0
+ v(xcell.rc[0])=0 v(xcell.rc[1])=0 v(xcell.rc[2])=0 v(xcell.rc[3])=0 v(xcell.rc[4])=0 v(xcell.rc[5])=0
+ v(xcell.sq[0])=0 v(xcell.sq[1])=0 v(xcell.sq[2])=0 v(xcell.sq[3])=0
+ v(xcell.sqb[0])=0 v(xcell.sqb[1])=0 v(xcell.sqb[2])=0 v(xcell.sqb[3])=0

.control
set num_threads=1
set vs = "$&vsupply"
set failed_write = 0
set failed_allocate = 0
set failed_restore = 0
set write_margin = 10
set flip_margin = 10
set retention_margin = 10
set restore_margin = 10

* Names follow the data: a is the main node at 1 before the write and the
* allocate, ca the checkpoint node beside it, b and cb their complements.
foreach data 1 0
  if $data = 1
    set a = q
    set b = qb
    set ca = cq
    set cb = cqb
    set drivea = zero
    set driveb = one
  else
    set a = qb
    set b = q
    set ca = cqb
    set cb = cq
    set drivea = one
    set driveb = zero
  end

* write a 0 into a through port 0
  set section = write
  alter vwwl dc = $vs
  alter v$drivea dc = $vs
  alter v$driveb dc = 0

* a against its pull-up, b still at 0
  foreach node q qb cq cqb
    alter vc$node dc = 0
    alter ef$node gain = 0
  end
  alter vc$b dc = 1
  alter vf$b dc = 0
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$a)
  set a_level = "$&level"

* trip of the inverter that a drives
  alter vc$b dc = 0
  alter vc$a dc = 1
  alter vf$a dc = 0
  alter ef$a gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$a)
  set a_trip = "$&level"
  let margin = min($write_margin, $a_trip - $a_level)
  set write_margin = "$&margin"

* allocate: checkpoint 0 holds the complement of the main cell
  set section = allocate
  alter vwwl dc = 0
  alter v$drivea dc = 0
  alter valloc dc = $vs

* a and ca in their fights, with b and cb at their old levels
  foreach node q qb cq cqb
    alter vc$node dc = 0
    alter ef$node gain = 0
  end
  alter vc$b dc = 1
  alter vf$b dc = 0
  alter vc$cb dc = 1
  alter vf$cb dc = $vs
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$a)
  set a_level = "$&level"
  let level = v(p$ca)
  set ca_level = "$&level"

* b and cb in their fights, with a and ca at their old levels
  foreach node q qb cq cqb
    alter vc$node dc = 0
    alter ef$node gain = 0
  end
  alter vc$a dc = 1
  alter vf$a dc = $vs
  alter vc$ca dc = 1
  alter vf$ca dc = 0
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$b)
  set b_level = "$&level"
  let level = v(p$cb)
  set cb_level = "$&level"

* trips of the inverters that a and ca drive
  alter vf$a dc = 0
  alter ef$a gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$a)
  set a_trip = "$&level"
  alter ef$a gain = 0
  alter vf$a dc = $vs
  alter vf$ca dc = 0
  alter ef$ca gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$ca)
  set ca_trip = "$&level"

* trips of the inverters that b and cb drive
  foreach node q qb cq cqb
    alter vc$node dc = 0
    alter ef$node gain = 0
  end
  alter vc$b dc = 1
  alter vf$b dc = 0
  alter ef$b gain = 1
  alter vc$cb dc = 1
  alter vf$cb dc = $vs
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$b)
  set b_trip = "$&level"
  alter ef$b gain = 0
  alter vf$b dc = 0
  alter vf$cb dc = 0
  alter ef$cb gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$cb)
  set cb_trip = "$&level"

* The main cell must hold on both sides, and the checkpoint flips if either side trips it.
  let margin = min($retention_margin, min($a_level - $a_trip, $b_trip - $b_level))
  set retention_margin = "$&margin"
  let flip = max($ca_level - $ca_trip, $cb_trip - $cb_level)
  let margin = min($flip_margin, flip)
  set flip_margin = "$&margin"

* restore: checkpoint 0 holds ca = 1 and the pair on b pulls it against the cell holding a = 0
  set section = restore
  alter valloc dc = 0
  alter vrestore dc = $vs
  foreach node q qb cq cqb
    alter vc$node dc = 0
    alter ef$node gain = 0
  end
  alter vc$a dc = 1
  alter vf$a dc = 0
  alter vc$ca dc = 1
  alter vf$ca dc = $vs
  alter vc$cb dc = 1
  alter vf$cb dc = 0
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$b)
  set b_level = "$&level"

* trip of the inverter that b drives
  alter vc$a dc = 0
  alter vc$b dc = 1
  alter vf$b dc = 0
  alter ef$b gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$b)
  set b_trip = "$&level"

* trips of the checkpoint inverters, which see only gates while ALLOC is low
  alter ef$b gain = 0
  alter vf$b dc = $vs
  alter vc$a dc = 1
  alter vc$cb dc = 0
  alter vf$ca dc = 0
  alter ef$ca gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$ca)
  set ca_trip = "$&level"
  alter ef$ca gain = 0
  alter vc$ca dc = 0
  alter vc$cb dc = 1
  alter vf$cb dc = 0
  alter ef$cb gain = 1
  set before = "$curplot"
  op
  strcmp same "$before" "$curplot"
  if $same = 0
    set failed_$section = 1
  end
  let level = v(p$cb)
  set cb_trip = "$&level"
  alter ef$cb gain = 0

* restore transient: the checkpoint nodes must stay clear of their trip points
* while the main cell flips. The switches hold the start state up to 50 ps.
  alter vrestore dc = 0
  alter vf$a dc = 0
  alter vf$b dc = $vs
  alter vf$ca dc = $vs
  alter vf$cb dc = 0
  set before = "$curplot"
  tran 5p 1n
  strcmp same "$before" "$curplot"
  let end = time[length(time) - 1]
  if $same = 0 | end lt 0.99e-9
    set failed_$section = 1
  end
  let ca_low = vecmin(v(p$ca))
  let cb_high = vecmax(v(p$cb))
  let hold = min(ca_low - $ca_trip, $cb_trip - cb_high)
  let margin = min($restore_margin, min($b_trip - $b_level, hold))
  set restore_margin = "$&margin"
end

if $failed_write = 0
  echo "write_margin = $write_margin"
end
if $failed_allocate = 0
  echo "allocate_flip_margin = $flip_margin"
  echo "allocate_retention_margin = $retention_margin"
end
if $failed_restore = 0
  echo "restore_margin = $restore_margin"
end

* the worst of the four, printed only when every fight solved
let failed = $failed_write + $failed_allocate + $failed_restore
if failed = 0
  let worst = min(min($write_margin, $flip_margin), min($retention_margin, $restore_margin))
  echo "worst_margin = $&worst"
end
.endc
.end
