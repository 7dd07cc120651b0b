# Loop: the model comparison stopped the bench at the slow corner

Seen: `signoff sim signoff/tias.toml loop --corner slow` (run 9 of doc/loop.md, schematic)
locked and measured every lock figure, then exited 1 in the model comparison with
"band 3 was not measured"; sign-off then took no figure from the run, and every loop row
read "not measured" at slow. At tt and fast the lock band is 3 and the comparison ran.

Cause: the model's plant starts in band 3 before it is set to the lock band, and the
loop inputs (model.characterise.measure_loop_inputs) measure the lock band's tuning
alone; at slow the lock band is 2.

Fix: the bench fills band 3's empty slot with the lock band's row before it calls the
model, for that start only; the comparison itself runs in the lock band (with the
typical parameter set, band 2 with and without the filled slot gave the same
step_err_pct, 28.53 %). The plant's own start belongs to the model and is reported there.
