Loops of known return ratio for the loop_gain function
.include ../../benches/include/loop_gain.spice
.param va=0 ia=0

* RESISTIVE LOOPS, LOADED ON BOTH SIDES
* Gain -100 into a 100 ohm source, Rf 1 k, Rg 3 k, and Rin of 1 k or 10 k at the input, so
* T = 100 (Rg || Rin)/(Rg || Rin + 1.1 k): 40.541 and 67.720.
rina ina 0 1k
ea oa 0 0 ina 100
roa oa outa 100
rfa outa suma 1k
rga suma 0 3k
vprobea ina suma 0 ac {va}
iprobea 0 suma 0 ac {ia}

rinb inb 0 10k
eb ob 0 0 inb 100
rob ob outb 100
rfb outb sumb 1k
rgb sumb 0 3k
vprobeb inb sumb 0 ac {va}
iprobeb 0 sumb 0 ac {ia}

* ONE POLE
* Gain -100, a 1 kHz pole behind a buffer, Rf = Rg = Rin = 1 k: T = 33.333 at DC,
* 23.570 and -45 degrees at 1 kHz.
rinc inc 0 1k
ec oc 0 0 inc 100
rpc oc pc 1k
cpc pc 0 159.155n
ebufc outc 0 pc 0 1
rfc outc sumc 1k
rgc sumc 0 1k
vprobec inc sumc 0 ac {va}
iprobec 0 sumc 0 ac {ia}

* POSITIVE FEEDBACK
* The same resistive loop as the first with a gain of +100: T = -40.541.
rind ind 0 1k
ed od 0 ind 0 100
rod od outd 100
rfd outd sumd 1k
rgd sumd 0 3k
vprobed ind sumd 0 ac {va}
iprobed 0 sumd 0 ac {ia}

.control
set num_threads=1
alterparam va=1
reset
ac dec 1 10 1k
alterparam va=0
alterparam ia=1
reset
ac dec 1 10 1k
foreach copy a b c d
  let loop = loop_gain(ac1.v(in{$copy}), -ac2.i(vprobe{$copy}))
  let low = real(loop[0])
  let size = mag(loop[2])
  let angle = 180/pi*ph(loop[2])
  echo "loop_{$copy} = $&low $&size $&angle"
end
.endc
.end
