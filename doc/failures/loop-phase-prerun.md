# Loop bench phase pre-run too short

The transistor run places its reference edges from a pre-run of the ring, bias and divider alone, which finds fb's phase. In the CI check of the first landing the pre-run lasted 13 ns, and at typical and slow the last two fb periods still differed by more than 1 % (3.848 and 3.985 ns at typical, 3.774 and 3.944 ns at slow). The bench stopped, as it must, and printed no loop figures at those corners.

The cause is the start-up of the bias and ring from a zero state (`uic`). The ring bench already waits 10 ns before its first measurement for the same reason, and the divider adds a period of 4 ns before its output edge is regular, so 13 ns leaves too little settled time.

The fix is to lengthen the pre-run to about 25 ns and to start the transistor run with the same wait, so that the two runs stay in step. It was not made in this landing because one loop bench run takes about an hour, so the change could not be checked before the landing closed. The loop rows stay in `signoff/pending` until it is.
