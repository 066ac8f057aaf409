Buses of both columns met in the routing channel
================================================

When the NMOS rows moved into a second column right of the routing channel,
their metal2 buses ran left to the metal3 tracks while the first column's
buses ran right. A bus of one column and a bus of the other at nearly the same
height overlapped between their two tracks, which shorted the ports inp and
pbias, and two more pairs came within the metal2 spacing.

Fix: the right column's buses change to metal4 at the channel's edge and
cross the channel there, so only the left column uses metal2 in it.

Found by `signoff extract signoff/alpbuf_input.toml` ("the ports inp and pbias
are shorted") and `signoff run signoff/alpbuf_input.toml --only drc` on the
first two-column drawing.
