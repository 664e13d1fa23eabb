.control
set num_threads=1
op
let xp = v(xp)
let xn = v(xn)
let op = v(op)
let on = v(on)
let o1p = v(xota.o1p)
let o1n = v(xota.o1n)
let ctrl = v(ctrl)
let pgp = v(pgp)
let pgn = v(pgn)
echo "xp $&xp" > operating.txt
echo "xn $&xn" >> operating.txt
echo "op $&op" >> operating.txt
echo "on $&on" >> operating.txt
echo "o1p $&o1p" >> operating.txt
echo "o1n $&o1n" >> operating.txt
echo "ctrl $&ctrl" >> operating.txt
echo "pgp $&pgp" >> operating.txt
echo "pgn $&pgn" >> operating.txt
noise v(op, on) vrefp_dc dec 20 10k 10G
print onoise_total
echo "noise $&onoise_total" > noise.txt
rusage totalcputime
.endc
