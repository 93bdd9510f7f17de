Column n-diffusion too far from a substrate tap
===============================================

The first column layout tapped the substrate only in the write-driver block at
the bottom. Magic's full rules then found 70 n-diffusions in the array more than
15 um from a p-tap, because the column is 46 um tall.

Each bitcell pair now shares a vss contact row with a p-tap on it. The tap and
its implant straddle the column edges, so at the 4.8 um pitch they coincide
with the neighbour's and cost no extra width. The check is the drc item of
``signoff run signoff/column.toml``.
