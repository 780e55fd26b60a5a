# model: band chosen from the band ends missed by two bands

The first `model` bench picked the operating band from band 0 and band 31
alone, with 1/f² linear in the band code between them. On the coarse bank as
it stood at the end of this round, that law put 2.4 GHz two bands too high at
tt, and the bench stopped because no band it had read reached 2.4 GHz inside
the fine bank. A middle reading at band 16 brought tt within one band, but at
ss the law from bands 0, 16 and 31 was still two or more bands out.

The bench now reads the band nearest the estimate and both its neighbours,
and when none of them reaches 2.4 GHz inside the fine bank it reads three more
bands in that direction. It takes the band whose preset lies nearest the
middle of the bank. The model's band law runs through band 0, the chosen band
and its neighbours, and band 31.
