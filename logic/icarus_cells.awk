# Kit cell models for Icarus: it rejects the ifnone conditions on
# edge-sensitive paths, so those are dropped. The paths have zero delay and
# the functions are untouched.
/^[[:space:]]*ifnone[[:space:]]*$/ {
  getline path
  if (path ~ /(posedge|negedge)/) next
  print; print path; next
}
{ print }
