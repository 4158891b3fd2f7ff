include = "signoff/nesta.toml"
name = "star"

# the share of the floating star in the sampled charge, against the plan's budget; a record kept
# outside CI
[[bench]]
name = "star"
deck = "benches/star.sp"
minutes = 1

[[spec]]
name = "star_share"
about = "Share a = C(star) / (C(star) + C(top plate)) of the floating star in the sampled charge, extracted sampler and array, the plan's budget"
figure = "star.share"
max = 0.17
unit = ""
corners = ["tt", "ss_cold", "ff_hot"]
