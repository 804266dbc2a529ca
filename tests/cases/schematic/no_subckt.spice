* Comments only
