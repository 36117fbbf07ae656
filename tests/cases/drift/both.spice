* both cells, as the whole-macro configuration gives them
.include "core_only.spice"
.include "refdiv.sp"
