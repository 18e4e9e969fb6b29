# Selector select pair loaded M

## What was seen

With the selector's select pair at 160 um per side (12.5 uA/um, chosen for tail headroom), M's edges were 44 and 33 ps at tt and the output's 20-80% time was 47 ps.

## Cause

Each output bit boundary is an edge of M, so the output edge follows M's slope through the select pair. 160 um of gate per side was most of M's load.

## Fix

The select pair is 80 um per side (25 uA/um). At tt the output edge fell to 40 ps and the eye rose from 271 to 316 mV in the same bench. The tail loses headroom at the slow corners in exchange (`make headroom`).
