No tap within 15 um of the middle of 50 um fingers
==================================================

The pair, clamp and mirror rows use fingers 50 and 66.7 um tall, and the first
drawing tapped them only through the rings around each group. Magic's full
rules flagged 192 places in wellp where p-diffusion lay more than 15 um from
an n-tap (LU.3) and 111 places in the mirror where n-diffusion lay more than
15 um from a p-tap (LU.2).

Fix: tap columns as tall as the fingers sit inside the rows, after every four
pair or clamp units, between the mirror units and beside the NMOS replica.
Each column is strapped to its well's net (wellp or vss) on the row's bus.

Found by the first `signoff run signoff/alpbuf_input.toml --only drc` on the
drawn stage.
