include = "small.limits.toml"

[[spec]]
name = "ratio_errors"
figure = "div.ratio_errors"
max = 0
about = "Wrong fb periods, transistors"
corners = ["tt"]
reason = "one corner for the test"
