* run at tt, 3.3 V, 27 C
* the design digest line of a signoff run's deck, which the worst-corner report reads
.param design_digest=1250999896491
.end
