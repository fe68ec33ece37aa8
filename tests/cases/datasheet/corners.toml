[[corner]]
name = "typ"
temp = 27

[[corner]]
name = "slow"
temp = -40

[[corner]]
name = "fast"
temp = 125
