JORDAC start-up of a whole core in reset from 1 us and 100 us supply ramps
.end
