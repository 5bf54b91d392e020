.lib base
.param nested=1
.endl base
