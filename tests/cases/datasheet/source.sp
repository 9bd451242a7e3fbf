* Test case deck read by the datasheet case run
.end
