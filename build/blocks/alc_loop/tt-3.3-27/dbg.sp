dbg
.include run.sp
