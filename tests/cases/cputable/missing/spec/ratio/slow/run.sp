* made-up run
