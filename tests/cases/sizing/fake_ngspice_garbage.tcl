puts "Circuit: fake"
puts "upper_x = ( 0 0.1 banana )"
puts "upper_i = 12 monkeys"
puts "%%%% ~~~~"
