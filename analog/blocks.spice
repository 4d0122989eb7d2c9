* ROTAC blocks for runs outside the sign-off
.include bias.spice
.include network.spice
.include slice.spice
.include hold.spice
.include decode.spice
