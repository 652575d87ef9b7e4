.subckt ind_ct xp tap xn
* two coupled halves, 4 nH end to end
l1 xp n1 1.333n
r1 n1 tap 3.07    $ q 10 at 2.44 ghz
l2 tap n2 1.333n
r2 n2 xn 3.07
k12 l1 l2 0.5
.ends
