.subckt ser_tree d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck1g_b outp outn vdd vss

* LOCAL CLOCKS
xbuf250 ck250 c250 c250b vdd vss ser_ckbuf
xbuf500 ck500 c500 c500b vdd vss ser_ckbuf

* CAPTURE FLOPS
xcap0 d0 c250 c250b q0 vdd vss ser_flop
xcap1 d1 c250 c250b q1 vdd vss ser_flop
xcap2 d2 c250 c250b q2 vdd vss ser_flop
xcap3 d3 c250 c250b q3 vdd vss ser_flop
xcap4 d4 c250 c250b q4 vdd vss ser_flop
xcap5 d5 c250 c250b q5 vdd vss ser_flop
xcap6 d6 c250 c250b q6 vdd vss ser_flop
xcap7 d7 c250 c250b q7 vdd vss ser_flop

* 8:4
* Each mux passes its y latch while the clock is low and its x latch while it is high, which sends d0 first.
xy84a q0 c250 c250b y84a vdd vss ser_latch
xx84a q4 c250b c250 x84a vdd vss ser_latch
xm84a x84a y84a c250 c250b m84a vdd vss ser_mux2
xy84b q1 c250 c250b y84b vdd vss ser_latch
xx84b q5 c250b c250 x84b vdd vss ser_latch
xm84b x84b y84b c250 c250b m84b vdd vss ser_mux2
xy84c q2 c250 c250b y84c vdd vss ser_latch
xx84c q6 c250b c250 x84c vdd vss ser_latch
xm84c x84c y84c c250 c250b m84c vdd vss ser_mux2
xy84d q3 c250 c250b y84d vdd vss ser_latch
xx84d q7 c250b c250 x84d vdd vss ser_latch
xm84d x84d y84d c250 c250b m84d vdd vss ser_mux2

* 4:2
xy42e m84a c500 c500b y42e vdd vss ser_latch
xx42e m84c c500b c500 x42e vdd vss ser_latch
xm42e x42e y42e c500 c500b m42_even vdd vss ser_mux2
xy42o m84b c500 c500b y42o vdd vss ser_latch
xx42o m84d c500b c500 x42o vdd vss ser_latch
xm42o x42o y42o c500 c500b m42_odd vdd vss ser_mux2

* RETIMING AND FINAL 2:1
xfinal m42_even m42_odd ck1g ck1g_b outp outn vdd vss ser_final

.ends

.subckt ser_final m42_even m42_odd ck1g ck1g_b outp outn vdd vss

* RETIMING
* The odd slave runs on ck1g_b, so it holds its bit through the odd window of the final mux and opens only
* after ck1g_b falls.
xrete m42_even ck1g even even_b vdd vss fin_latch
xretom m42_odd ck1g odd_m odd_mb vdd vss fin_latch
xretos odd_m ck1g_b odd odd_b vdd vss fin_latch
xretdummy vss ck1g_b dummy_q dummy_qb vdd vss fin_latch    $ evens the load on ck1g and ck1g_b

* FINAL 2:1
xfin even even_b odd odd_b ck1g ck1g_b outp outn vdd vss fin_mux

.ends
