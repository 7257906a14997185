Test deck for the model bench's deck expansion

* ============================================================================
* deck.sp        rig, search and end, as a project deck holds them
* ============================================================================

.include rig.sp

vsig sig 0 dc 0.9

.include threshold_search.sp

.end
