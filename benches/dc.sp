* dc: first code after a wake at one DC level
.param level=1
.include levels.inc
.include first_run.inc
.end
